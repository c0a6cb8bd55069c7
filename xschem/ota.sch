v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 240 0 0 {name=p7 lab=rst}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=5.36u pd=5.36u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 2 uA} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MT l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=16.08u pd=16.08u}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 300 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail, 6 uA} 220 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.36u pd=25.36u}
C {lab_pin.sym} 580 -30 0 1 {name=l9 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pair, weak inversion, 3 uA} 500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.36u pd=25.36u}
C {lab_pin.sym} 860 -30 0 1 {name=l13 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 860 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pair, weak inversion, 3 uA} 780 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=ML1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1140 30 0 1 {name=l17 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1100 0 0 0 {name=l18 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1140 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {load, 3 uA} 1060 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=ML2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1420 30 0 1 {name=l21 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {load, 3 uA} 1340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M3 l=0.35u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
C {lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {second stage, 20 uA} -60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 260 0 0 {name=M4 l=0.35u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
C {lab_pin.sym} 300 290 0 1 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 260 260 0 0 {name=l30 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 300 230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {second stage, 20 uA} 220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=M5 l=2u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=48.24u pd=48.24u}
C {lab_pin.sym} 580 230 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 260 0 0 {name=l34 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {sink, 18 units, 20 uA} 500 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M6 l=2u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=48.24u pd=48.24u}
C {lab_pin.sym} 860 230 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 260 0 0 {name=l38 sig_type=std_logic lab=ib}
C {lab_pin.sym} 860 290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {sink, 18 units, 20 uA} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MC1 l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=8.04u pd=8.04u}
C {lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=cta}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 550 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cmfb tail, 3 uA} -60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 520 0 0 {name=MC2 l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=8.04u pd=8.04u}
C {lab_pin.sym} 300 490 0 1 {name=l45 sig_type=std_logic lab=ctb}
C {lab_pin.sym} 260 520 0 0 {name=l46 sig_type=std_logic lab=ib}
C {lab_pin.sym} 300 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {cmfb tail, 3 uA} 220 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=MC3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 580 490 0 1 {name=l49 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 540 520 0 0 {name=l50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 550 0 1 {name=l51 sig_type=std_logic lab=cta}
C {lab_pin.sym} 580 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {sense outp} 500 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MC4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 860 490 0 1 {name=l53 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 820 520 0 0 {name=l54 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 860 550 0 1 {name=l55 sig_type=std_logic lab=cta}
C {lab_pin.sym} 860 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {reference vcm} 780 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 520 0 0 {name=MC5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1140 490 0 1 {name=l57 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1100 520 0 0 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 550 0 1 {name=l59 sig_type=std_logic lab=ctb}
C {lab_pin.sym} 1140 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {sense outn} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 520 0 0 {name=MC6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 490 0 1 {name=l61 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1380 520 0 0 {name=l62 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 550 0 1 {name=l63 sig_type=std_logic lab=ctb}
C {lab_pin.sym} 1420 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {reference vcm} 1340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MC7 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1700 550 0 1 {name=l65 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1660 520 0 0 {name=l66 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1700 490 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 520 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {cmfb diode, 3 uA} 1620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 520 0 0 {name=MC8 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1980 550 0 1 {name=l69 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1940 520 0 0 {name=l70 sig_type=std_logic lab=cmref}
C {lab_pin.sym} 1980 490 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 520 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {reference diode, 3 uA} 1900 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C1 model=cap_cmim w=24.49u l=24.49u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l73 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 0 810 0 1 {name=l74 sig_type=std_logic lab=outp}
T {miller, 900 fF} -60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 780 0 0 {name=C2 model=cap_cmim w=24.49u l=24.49u m=1 spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l75 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 280 810 0 1 {name=l76 sig_type=std_logic lab=outn}
T {miller, 900 fF} 220 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 780 0 0 {name=C3 model=cap_cmim w=48.99u l=48.99u m=1 spiceprefix=X}
C {lab_pin.sym} 560 750 0 1 {name=l77 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 560 810 0 1 {name=l78 sig_type=std_logic lab=xp}
T {reset miller, 3600 fF} 500 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=C4 model=cap_cmim w=48.99u l=48.99u m=1 spiceprefix=X}
C {lab_pin.sym} 840 750 0 1 {name=l79 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 840 810 0 1 {name=l80 sig_type=std_logic lab=xn}
T {reset miller, 3600 fF} 780 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1010 0 1 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1040 0 0 {name=l82 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 20 1070 0 1 {name=l83 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 1040 0 1 {name=l84 sig_type=std_logic lab=vss}
T {reset miller switch, at output level} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1040 0 0 {name=MS2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 300 1070 0 1 {name=l85 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 1040 0 0 {name=l86 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 300 1010 0 1 {name=l87 sig_type=std_logic lab=xp}
C {lab_pin.sym} 300 1040 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {reset miller switch, at output level} 220 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1040 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 580 1010 0 1 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 540 1040 0 0 {name=l90 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 580 1070 0 1 {name=l91 sig_type=std_logic lab=xn}
C {lab_pin.sym} 580 1040 0 1 {name=l92 sig_type=std_logic lab=vss}
T {reset miller switch, at output level} 500 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MS4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
C {lab_pin.sym} 860 1070 0 1 {name=l93 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 1040 0 0 {name=l94 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 860 1010 0 1 {name=l95 sig_type=std_logic lab=xn}
C {lab_pin.sym} 860 1040 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {reset miller switch, at output level} 780 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1040 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1140 1010 0 1 {name=l97 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1100 1040 0 0 {name=l98 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1140 1070 0 1 {name=l99 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1140 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
T {shorts reset miller while tracking} 1060 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 1070 0 1 {name=l101 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 1380 1040 0 0 {name=l102 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1420 1010 0 1 {name=l103 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1420 1040 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {shorts reset miller while tracking} 1340 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 1010 0 1 {name=l105 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1660 1040 0 0 {name=l106 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1700 1070 0 1 {name=l107 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1700 1040 0 1 {name=l108 sig_type=std_logic lab=vss}
T {shorts reset miller while tracking} 1620 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1040 0 0 {name=MS8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1980 1070 0 1 {name=l109 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 1940 1040 0 0 {name=l110 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 1980 1010 0 1 {name=l111 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1980 1040 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {shorts reset miller while tracking} 1900 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1270 0 1 {name=l113 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 1300 0 0 {name=l114 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 1330 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l116 sig_type=std_logic lab=vss}
T {rst driver} -60 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1300 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 1330 0 1 {name=l117 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 260 1300 0 0 {name=l118 sig_type=std_logic lab=rst}
C {lab_pin.sym} 300 1270 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1300 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {rst driver} 220 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1300 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 580 1270 0 1 {name=l121 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 540 1300 0 0 {name=l122 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 580 1330 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1300 0 1 {name=l124 sig_type=std_logic lab=vss}
T {rst driver} 500 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 1330 0 1 {name=l125 sig_type=std_logic lab=rsti}
C {lab_pin.sym} 820 1300 0 0 {name=l126 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 860 1270 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1300 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {rst driver} 780 1220 0 0 0.2 0.2 {}
