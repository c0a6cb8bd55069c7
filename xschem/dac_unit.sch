v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=topp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=topn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vrefn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sel}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {one gate per pair, the refs inside the rails keep both devices off at mid swing} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=selb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sel}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {sel driver} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=selb}
C {lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=sel}
C {lab_pin.sym} 300 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 30 0 1 {name=l9 sig_type=std_logic lab=selt}
C {lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=selb}
C {lab_pin.sym} 580 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {side p gate} 500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 -30 0 1 {name=l13 sig_type=std_logic lab=selt}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=selb}
C {lab_pin.sym} 860 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Cp model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l17 sig_type=std_logic lab=topp}
C {lab_pin.sym} 0 290 0 1 {name=l18 sig_type=std_logic lab=botp}
T {cu 50 fF} -60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 260 0 0 {name=Cn model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l19 sig_type=std_logic lab=topn}
C {lab_pin.sym} 280 290 0 1 {name=l20 sig_type=std_logic lab=botn}
T {cu 50 fF} 220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 490 0 1 {name=l21 sig_type=std_logic lab=botp}
C {lab_pin.sym} -20 520 0 0 {name=l22 sig_type=std_logic lab=selt}
C {lab_pin.sym} 20 550 0 1 {name=l23 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 520 0 1 {name=l24 sig_type=std_logic lab=vss}
T {0.4 V pull, ss cold} -60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 520 0 0 {name=MPp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 550 0 1 {name=l25 sig_type=std_logic lab=botp}
C {lab_pin.sym} 260 520 0 0 {name=l26 sig_type=std_logic lab=selt}
C {lab_pin.sym} 300 490 0 1 {name=l27 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 300 520 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {1.0 V pull} 220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=MNn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 580 490 0 1 {name=l29 sig_type=std_logic lab=botn}
C {lab_pin.sym} 540 520 0 0 {name=l30 sig_type=std_logic lab=selb}
C {lab_pin.sym} 580 550 0 1 {name=l31 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 580 520 0 1 {name=l32 sig_type=std_logic lab=vss}
T {0.4 V pull, ss cold} 500 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MPn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 550 0 1 {name=l33 sig_type=std_logic lab=botn}
C {lab_pin.sym} 820 520 0 0 {name=l34 sig_type=std_logic lab=selb}
C {lab_pin.sym} 860 490 0 1 {name=l35 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 860 520 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {1.0 V pull} 780 440 0 0 0.2 0.2 {}
