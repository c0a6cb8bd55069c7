v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=outp}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=outn}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=sump}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=sumn}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=vcm}
C {ipin.sym} -300 0 0 0 {name=p6 lab=rst}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MOPN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=34.72u pd=34.72u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=midp}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {outer gate, wide for resistance} 45 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MOPP l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=138.9u pd=138.9u}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=midp}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {outer gate, wide for resistance} 245 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MSPN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=sump}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=midp}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {inner gate, narrow for leakage} 445 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MSPP l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=38.72u pd=38.72u}
C {lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=sump}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=midp}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {inner gate, narrow for leakage} 645 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MDPN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=sump}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=sump}
C {lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {dummy, injection} 845 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MDPP l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=19.36u pd=19.36u}
C {lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=sump}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {dummy, injection} 1045 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MKPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {middle clamp to vcm} 1245 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MKPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 30 0 1 {name=l29 sig_type=std_logic lab=midp}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1420 -30 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {middle clamp to vcm} 1445 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MONN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=34.72u pd=34.72u}
C {lab_pin.sym} 20 270 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 20 330 0 1 {name=l35 sig_type=std_logic lab=midn}
C {lab_pin.sym} 20 300 0 1 {name=l36 sig_type=std_logic lab=vss}
T {outer gate, wide for resistance} 45 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MONP l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=21.76p ad=21.76p ps=138.9u pd=138.9u}
C {lab_pin.sym} 220 330 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 300 0 0 {name=l38 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 270 0 1 {name=l39 sig_type=std_logic lab=midn}
C {lab_pin.sym} 220 300 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {outer gate, wide for resistance} 245 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MSNN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 420 270 0 1 {name=l41 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 380 300 0 0 {name=l42 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 420 330 0 1 {name=l43 sig_type=std_logic lab=midn}
C {lab_pin.sym} 420 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {inner gate, narrow for leakage} 445 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MSNP l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=38.72u pd=38.72u}
C {lab_pin.sym} 620 330 0 1 {name=l45 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 580 300 0 0 {name=l46 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 270 0 1 {name=l47 sig_type=std_logic lab=midn}
C {lab_pin.sym} 620 300 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {inner gate, narrow for leakage} 645 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MDNN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 270 0 1 {name=l49 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 780 300 0 0 {name=l50 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 820 330 0 1 {name=l51 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 820 300 0 1 {name=l52 sig_type=std_logic lab=vss}
T {dummy, injection} 845 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MDNP l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.06p ad=3.06p ps=19.36u pd=19.36u}
C {lab_pin.sym} 1020 330 0 1 {name=l53 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 980 300 0 0 {name=l54 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1020 270 0 1 {name=l55 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1020 300 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {dummy, injection} 1045 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MKNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 270 0 1 {name=l57 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1180 300 0 0 {name=l58 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1220 330 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 300 0 1 {name=l60 sig_type=std_logic lab=vss}
T {middle clamp to vcm} 1245 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MKNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 330 0 1 {name=l61 sig_type=std_logic lab=midn}
C {lab_pin.sym} 1380 300 0 0 {name=l62 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1420 270 0 1 {name=l63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 300 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {middle clamp to vcm} 1445 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 570 0 1 {name=l65 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 600 0 0 {name=l66 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 630 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {rst driver} 45 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 630 0 1 {name=l69 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 600 0 0 {name=l70 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 570 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 600 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {rst driver} 245 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 570 0 1 {name=l73 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 380 600 0 0 {name=l74 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 630 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l76 sig_type=std_logic lab=vss}
T {rst driver} 445 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 630 0 1 {name=l77 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 580 600 0 0 {name=l78 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 570 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {rst driver} 645 640 0 0 0.2 0.2 {}
