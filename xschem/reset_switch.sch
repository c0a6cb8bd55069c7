v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 120 0 0 {name=p4 lab=sumn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=rst}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MOPN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=34.72u pd=34.72u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=midp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {outer gate, wide for resistance} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MOPP l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=138.9u pd=138.9u}
C {lab_pin.sym} 300 30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 300 -30 0 1 {name=l7 sig_type=std_logic lab=midp}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {outer gate, wide for resistance} 220 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MSPN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 580 -30 0 1 {name=l9 sig_type=std_logic lab=sump}
C {lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 580 30 0 1 {name=l11 sig_type=std_logic lab=midp}
C {lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {inner gate, narrow for leakage} 500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MSPP l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=38.72u pd=38.72u}
C {lab_pin.sym} 860 30 0 1 {name=l13 sig_type=std_logic lab=sump}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 860 -30 0 1 {name=l15 sig_type=std_logic lab=midp}
C {lab_pin.sym} 860 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {inner gate, narrow for leakage} 780 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MDPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1100 0 0 0 {name=l18 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1140 30 0 1 {name=l19 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1140 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {dummy, injection} 1060 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MDPP l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=19.36u pd=19.36u}
C {lab_pin.sym} 1420 30 0 1 {name=l21 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1420 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {dummy, injection} 1340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MKPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 -30 0 1 {name=l25 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1660 0 0 0 {name=l26 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1700 30 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {middle clamp to vcm} 1620 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 0 0 0 {name=MKPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1980 30 0 1 {name=l29 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1940 0 0 0 {name=l30 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1980 -30 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1980 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {middle clamp to vcm} 1900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MONN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=34.72u pd=34.72u}
C {lab_pin.sym} 20 230 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 260 0 0 {name=l34 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 20 290 0 1 {name=l35 sig_type=std_logic lab=midn}
C {lab_pin.sym} 20 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {outer gate, wide for resistance} -60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 260 0 0 {name=MONP l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=138.9u pd=138.9u}
C {lab_pin.sym} 300 290 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 260 260 0 0 {name=l38 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 300 230 0 1 {name=l39 sig_type=std_logic lab=midn}
C {lab_pin.sym} 300 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {outer gate, wide for resistance} 220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=MSNN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 580 230 0 1 {name=l41 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 540 260 0 0 {name=l42 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 580 290 0 1 {name=l43 sig_type=std_logic lab=midn}
C {lab_pin.sym} 580 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {inner gate, narrow for leakage} 500 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MSNP l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=38.72u pd=38.72u}
C {lab_pin.sym} 860 290 0 1 {name=l45 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 820 260 0 0 {name=l46 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 860 230 0 1 {name=l47 sig_type=std_logic lab=midn}
C {lab_pin.sym} 860 260 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {inner gate, narrow for leakage} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 260 0 0 {name=MDNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1140 230 0 1 {name=l49 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1100 260 0 0 {name=l50 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1140 290 0 1 {name=l51 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1140 260 0 1 {name=l52 sig_type=std_logic lab=vss}
T {dummy, injection} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MDNP l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=19.36u pd=19.36u}
C {lab_pin.sym} 1420 290 0 1 {name=l53 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1380 260 0 0 {name=l54 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1420 230 0 1 {name=l55 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1420 260 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {dummy, injection} 1340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MKNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 230 0 1 {name=l57 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1660 260 0 0 {name=l58 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1700 290 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 260 0 1 {name=l60 sig_type=std_logic lab=vss}
T {middle clamp to vcm} 1620 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 260 0 0 {name=MKNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1980 290 0 1 {name=l61 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1940 260 0 0 {name=l62 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1980 230 0 1 {name=l63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1980 260 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {middle clamp to vcm} 1900 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 490 0 1 {name=l65 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 520 0 0 {name=l66 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 550 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {rst driver} -60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 520 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 550 0 1 {name=l69 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 260 520 0 0 {name=l70 sig_type=std_logic lab=rst}
C {lab_pin.sym} 300 490 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 520 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {rst driver} 220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 580 490 0 1 {name=l73 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 540 520 0 0 {name=l74 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 580 550 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 520 0 1 {name=l76 sig_type=std_logic lab=vss}
T {rst driver} 500 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 550 0 1 {name=l77 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 820 520 0 0 {name=l78 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 860 490 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 520 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {rst driver} 780 440 0 0 0.2 0.2 {}
