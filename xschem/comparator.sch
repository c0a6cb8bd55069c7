v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=t4}
C {ipin.sym} -400 200 0 0 {name=p6 lab=t3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=t2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=t1}
C {ipin.sym} -400 320 0 0 {name=p9 lab=t0}
C {opin.sym} -400 360 0 0 {name=p10 lab=out}
C {ipin.sym} -400 400 0 0 {name=p11 lab=ib}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail_res}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {residue pair, 1 mV sigma} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=M2 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 30 0 1 {name=l7 sig_type=std_logic lab=tail_res}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M3 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 580 -30 0 1 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=refp}
C {lab_pin.sym} 580 30 0 1 {name=l11 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {reference pair} 500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M4 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 860 -30 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=refn}
C {lab_pin.sym} 860 30 0 1 {name=l15 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 860 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=M5 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=2.72p ps=33.36u pd=16.68u}
C {lab_pin.sym} 1140 30 0 1 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 1100 0 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 1140 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {mirror load, wide for headroom} 1060 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M6 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=2.72p ps=33.36u pd=16.68u}
C {lab_pin.sym} 1420 30 0 1 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MB l=4u w=88u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.64p ad=14.96p ps=107.6u pd=103u}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {ib diode, 44 unit fingers} -60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 260 0 0 {name=MT1 l=4u w=176u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30.6p ad=29.92p ps=210.6u pd=205.9u}
C {lab_pin.sym} 300 230 0 1 {name=l29 sig_type=std_logic lab=tail_res}
C {lab_pin.sym} 260 260 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} 300 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tail, 4 uA} 220 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=MT2 l=4u w=176u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30.6p ad=29.92p ps=210.6u pd=205.9u}
C {lab_pin.sym} 580 230 0 1 {name=l33 sig_type=std_logic lab=tail_ref}
C {lab_pin.sym} 540 260 0 0 {name=l34 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {tail, 4 uA} 500 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MG1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 860 290 0 1 {name=l37 sig_type=std_logic lab=gain}
C {lab_pin.sym} 820 260 0 0 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 860 230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {gain stage, small gate} 780 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 260 0 0 {name=MG2 l=4u w=176u ng=88 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=30.6p ad=29.92p ps=210.6u pd=205.9u}
C {lab_pin.sym} 1140 230 0 1 {name=l41 sig_type=std_logic lab=gain}
C {lab_pin.sym} 1100 260 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1140 290 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {gain stage sink, 4 uA} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MO1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 490 0 1 {name=l45 sig_type=std_logic lab=gain_b}
C {lab_pin.sym} -20 520 0 0 {name=l46 sig_type=std_logic lab=gain}
C {lab_pin.sym} 20 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {output inverters} -60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 520 0 0 {name=MO1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 550 0 1 {name=l49 sig_type=std_logic lab=gain_b}
C {lab_pin.sym} 260 520 0 0 {name=l50 sig_type=std_logic lab=gain}
C {lab_pin.sym} 300 490 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=MO2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 580 490 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 520 0 0 {name=l54 sig_type=std_logic lab=gain_b}
C {lab_pin.sym} 580 550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 520 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MO2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 550 0 1 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 520 0 0 {name=l58 sig_type=std_logic lab=gain_b}
C {lab_pin.sym} 860 490 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MD1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 750 0 1 {name=l61 sig_type=std_logic lab=t4_b}
C {lab_pin.sym} -20 780 0 0 {name=l62 sig_type=std_logic lab=t4}
C {lab_pin.sym} 20 810 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l64 sig_type=std_logic lab=vss}
T {trim pin drivers} -60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 780 0 0 {name=MD1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 810 0 1 {name=l65 sig_type=std_logic lab=t4_b}
C {lab_pin.sym} 260 780 0 0 {name=l66 sig_type=std_logic lab=t4}
C {lab_pin.sym} 300 750 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 780 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 780 0 0 {name=MD2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 580 750 0 1 {name=l69 sig_type=std_logic lab=sign}
C {lab_pin.sym} 540 780 0 0 {name=l70 sig_type=std_logic lab=t4_b}
C {lab_pin.sym} 580 810 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 780 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=MD2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 810 0 1 {name=l73 sig_type=std_logic lab=sign}
C {lab_pin.sym} 820 780 0 0 {name=l74 sig_type=std_logic lab=t4_b}
C {lab_pin.sym} 860 750 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 780 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 780 0 0 {name=MD3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1140 750 0 1 {name=l77 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} 1100 780 0 0 {name=l78 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1140 810 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 780 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=MD3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 810 0 1 {name=l81 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} 1380 780 0 0 {name=l82 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1420 750 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 780 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MD4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 750 0 1 {name=l85 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 1660 780 0 0 {name=l86 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1700 810 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 780 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 780 0 0 {name=MD4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1980 810 0 1 {name=l89 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 1940 780 0 0 {name=l90 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1980 750 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 780 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MD5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1010 0 1 {name=l93 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} -20 1040 0 0 {name=l94 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 1070 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1040 0 0 {name=MD5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 1070 0 1 {name=l97 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 260 1040 0 0 {name=l98 sig_type=std_logic lab=t1}
C {lab_pin.sym} 300 1010 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1040 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1040 0 0 {name=MD6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 580 1010 0 1 {name=l101 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 540 1040 0 0 {name=l102 sig_type=std_logic lab=t0}
C {lab_pin.sym} 580 1070 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1040 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MD6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 1070 0 1 {name=l105 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 820 1040 0 0 {name=l106 sig_type=std_logic lab=t0}
C {lab_pin.sym} 860 1010 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1040 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1040 0 0 {name=MD7n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1140 1010 0 1 {name=l109 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1100 1040 0 0 {name=l110 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 1140 1070 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1040 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1040 0 0 {name=MD7p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 1070 0 1 {name=l113 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1380 1040 0 0 {name=l114 sig_type=std_logic lab=t1_b}
C {lab_pin.sym} 1420 1010 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1040 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MD8n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 1010 0 1 {name=l117 sig_type=std_logic lab=en0}
C {lab_pin.sym} 1660 1040 0 0 {name=l118 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 1700 1070 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1040 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1040 0 0 {name=MD8p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1980 1070 0 1 {name=l121 sig_type=std_logic lab=en0}
C {lab_pin.sym} 1940 1040 0 0 {name=l122 sig_type=std_logic lab=t0_b}
C {lab_pin.sym} 1980 1010 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1040 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MD9n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1270 0 1 {name=l125 sig_type=std_logic lab=en_seg2}
C {lab_pin.sym} -20 1300 0 0 {name=l126 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} 20 1330 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l128 sig_type=std_logic lab=vss}
T {segment 2, t3} -60 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1300 0 0 {name=MD9p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 1330 0 1 {name=l129 sig_type=std_logic lab=en_seg2}
C {lab_pin.sym} 260 1300 0 0 {name=l130 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} 300 1270 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1300 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1300 0 0 {name=MD10n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 1270 0 1 {name=l133 sig_type=std_logic lab=en_seg1}
C {lab_pin.sym} 540 1300 0 0 {name=l134 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} 580 1330 0 1 {name=l135 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 580 1300 0 1 {name=l136 sig_type=std_logic lab=vss}
T {segment 1, t3 or t2} 500 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MD11n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 1270 0 1 {name=l137 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 820 1300 0 0 {name=l138 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 860 1330 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1300 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1300 0 0 {name=MD10p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 1330 0 1 {name=l141 sig_type=std_logic lab=en_seg1}
C {lab_pin.sym} 1100 1300 0 0 {name=l142 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} 1140 1270 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1300 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MD11p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 1330 0 1 {name=l145 sig_type=std_logic lab=en_seg1}
C {lab_pin.sym} 1380 1300 0 0 {name=l146 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 1420 1270 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1300 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MD12n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1700 1270 0 1 {name=l149 sig_type=std_logic lab=en_seg3}
C {lab_pin.sym} 1660 1300 0 0 {name=l150 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} 1700 1330 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1300 0 1 {name=l152 sig_type=std_logic lab=vss}
T {segment 3, t3 and t2} 1620 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1300 0 0 {name=MD13n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1980 1270 0 1 {name=l153 sig_type=std_logic lab=en_seg3}
C {lab_pin.sym} 1940 1300 0 0 {name=l154 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 1980 1330 0 1 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1300 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MD12p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1590 0 1 {name=l157 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} -20 1560 0 0 {name=l158 sig_type=std_logic lab=t3_b}
C {lab_pin.sym} 20 1530 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1560 0 0 {name=MD13p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 300 1590 0 1 {name=l161 sig_type=std_logic lab=en_seg3}
C {lab_pin.sym} 260 1560 0 0 {name=l162 sig_type=std_logic lab=t2_b}
C {lab_pin.sym} 300 1530 0 1 {name=l163 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 300 1560 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MU1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1790 0 1 {name=l165 sig_type=std_logic lab=unit1}
C {lab_pin.sym} -20 1820 0 0 {name=l166 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1850 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l168 sig_type=std_logic lab=vss}
T {trim unit, ib / 44} -60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1820 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 300 1790 0 1 {name=l169 sig_type=std_logic lab=trim}
C {lab_pin.sym} 260 1820 0 0 {name=l170 sig_type=std_logic lab=en0}
C {lab_pin.sym} 300 1850 0 1 {name=l171 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 300 1820 0 1 {name=l172 sig_type=std_logic lab=vss}
T {unit switch} 220 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1820 0 0 {name=MU2 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 580 1790 0 1 {name=l173 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 540 1820 0 0 {name=l174 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 1850 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1820 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 1790 0 1 {name=l177 sig_type=std_logic lab=trim}
C {lab_pin.sym} 820 1820 0 0 {name=l178 sig_type=std_logic lab=en1}
C {lab_pin.sym} 860 1850 0 1 {name=l179 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 860 1820 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1820 0 0 {name=MU3 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1140 1790 0 1 {name=l181 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1100 1820 0 0 {name=l182 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1140 1850 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1820 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1820 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 1790 0 1 {name=l185 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1380 1820 0 0 {name=l186 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1420 1850 0 1 {name=l187 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1420 1820 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1820 0 0 {name=MU4 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 1790 0 1 {name=l189 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1660 1820 0 0 {name=l190 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1700 1850 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1820 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1820 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1980 1790 0 1 {name=l193 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1940 1820 0 0 {name=l194 sig_type=std_logic lab=en_seg1}
C {lab_pin.sym} 1980 1850 0 1 {name=l195 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1980 1820 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MU5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2050 0 1 {name=l197 sig_type=std_logic lab=unit5}
C {lab_pin.sym} -20 2080 0 0 {name=l198 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2110 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 2080 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 300 2050 0 1 {name=l201 sig_type=std_logic lab=trim}
C {lab_pin.sym} 260 2080 0 0 {name=l202 sig_type=std_logic lab=en_seg1}
C {lab_pin.sym} 300 2110 0 1 {name=l203 sig_type=std_logic lab=unit5}
C {lab_pin.sym} 300 2080 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2080 0 0 {name=MU6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 580 2050 0 1 {name=l205 sig_type=std_logic lab=unit6}
C {lab_pin.sym} 540 2080 0 0 {name=l206 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 2110 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2080 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2080 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 2050 0 1 {name=l209 sig_type=std_logic lab=trim}
C {lab_pin.sym} 820 2080 0 0 {name=l210 sig_type=std_logic lab=en_seg1}
C {lab_pin.sym} 860 2110 0 1 {name=l211 sig_type=std_logic lab=unit6}
C {lab_pin.sym} 860 2080 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2080 0 0 {name=MU7 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1140 2050 0 1 {name=l213 sig_type=std_logic lab=unit7}
C {lab_pin.sym} 1100 2080 0 0 {name=l214 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1140 2110 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 2080 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2080 0 0 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 2050 0 1 {name=l217 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1380 2080 0 0 {name=l218 sig_type=std_logic lab=en_seg1}
C {lab_pin.sym} 1420 2110 0 1 {name=l219 sig_type=std_logic lab=unit7}
C {lab_pin.sym} 1420 2080 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2080 0 0 {name=MU8 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 2050 0 1 {name=l221 sig_type=std_logic lab=unit8}
C {lab_pin.sym} 1660 2080 0 0 {name=l222 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1700 2110 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2080 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 2080 0 0 {name=MS8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1980 2050 0 1 {name=l225 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1940 2080 0 0 {name=l226 sig_type=std_logic lab=en_seg2}
C {lab_pin.sym} 1980 2110 0 1 {name=l227 sig_type=std_logic lab=unit8}
C {lab_pin.sym} 1980 2080 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MU9 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2310 0 1 {name=l229 sig_type=std_logic lab=unit9}
C {lab_pin.sym} -20 2340 0 0 {name=l230 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2370 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 2340 0 0 {name=MS9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 300 2310 0 1 {name=l233 sig_type=std_logic lab=trim}
C {lab_pin.sym} 260 2340 0 0 {name=l234 sig_type=std_logic lab=en_seg2}
C {lab_pin.sym} 300 2370 0 1 {name=l235 sig_type=std_logic lab=unit9}
C {lab_pin.sym} 300 2340 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2340 0 0 {name=MU10 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 580 2310 0 1 {name=l237 sig_type=std_logic lab=unit10}
C {lab_pin.sym} 540 2340 0 0 {name=l238 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 2370 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2340 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2340 0 0 {name=MS10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 2310 0 1 {name=l241 sig_type=std_logic lab=trim}
C {lab_pin.sym} 820 2340 0 0 {name=l242 sig_type=std_logic lab=en_seg2}
C {lab_pin.sym} 860 2370 0 1 {name=l243 sig_type=std_logic lab=unit10}
C {lab_pin.sym} 860 2340 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2340 0 0 {name=MU11 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1140 2310 0 1 {name=l245 sig_type=std_logic lab=unit11}
C {lab_pin.sym} 1100 2340 0 0 {name=l246 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1140 2370 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 2340 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2340 0 0 {name=MS11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 2310 0 1 {name=l249 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1380 2340 0 0 {name=l250 sig_type=std_logic lab=en_seg2}
C {lab_pin.sym} 1420 2370 0 1 {name=l251 sig_type=std_logic lab=unit11}
C {lab_pin.sym} 1420 2340 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2340 0 0 {name=MU12 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 2310 0 1 {name=l253 sig_type=std_logic lab=unit12}
C {lab_pin.sym} 1660 2340 0 0 {name=l254 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1700 2370 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 2340 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 2340 0 0 {name=MS12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1980 2310 0 1 {name=l257 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1940 2340 0 0 {name=l258 sig_type=std_logic lab=en_seg3}
C {lab_pin.sym} 1980 2370 0 1 {name=l259 sig_type=std_logic lab=unit12}
C {lab_pin.sym} 1980 2340 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MU13 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2570 0 1 {name=l261 sig_type=std_logic lab=unit13}
C {lab_pin.sym} -20 2600 0 0 {name=l262 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 2630 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 2600 0 0 {name=MS13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 300 2570 0 1 {name=l265 sig_type=std_logic lab=trim}
C {lab_pin.sym} 260 2600 0 0 {name=l266 sig_type=std_logic lab=en_seg3}
C {lab_pin.sym} 300 2630 0 1 {name=l267 sig_type=std_logic lab=unit13}
C {lab_pin.sym} 300 2600 0 1 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2600 0 0 {name=MU14 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 580 2570 0 1 {name=l269 sig_type=std_logic lab=unit14}
C {lab_pin.sym} 540 2600 0 0 {name=l270 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 2630 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 2600 0 1 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2600 0 0 {name=MS14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 2570 0 1 {name=l273 sig_type=std_logic lab=trim}
C {lab_pin.sym} 820 2600 0 0 {name=l274 sig_type=std_logic lab=en_seg3}
C {lab_pin.sym} 860 2630 0 1 {name=l275 sig_type=std_logic lab=unit14}
C {lab_pin.sym} 860 2600 0 1 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2600 0 0 {name=MU15 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1140 2570 0 1 {name=l277 sig_type=std_logic lab=unit15}
C {lab_pin.sym} 1100 2600 0 0 {name=l278 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1140 2630 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 2600 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2600 0 0 {name=MS15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 2570 0 1 {name=l281 sig_type=std_logic lab=trim}
C {lab_pin.sym} 1380 2600 0 0 {name=l282 sig_type=std_logic lab=en_seg3}
C {lab_pin.sym} 1420 2630 0 1 {name=l283 sig_type=std_logic lab=unit15}
C {lab_pin.sym} 1420 2600 0 1 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2830 0 1 {name=l285 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 2860 0 0 {name=l286 sig_type=std_logic lab=t4_b}
C {lab_pin.sym} 20 2890 0 1 {name=l287 sig_type=std_logic lab=trim}
C {lab_pin.sym} 20 2860 0 1 {name=l288 sig_type=std_logic lab=vss}
T {sign, lowers threshold} -60 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 2860 0 0 {name=MSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 2830 0 1 {name=l289 sig_type=std_logic lab=b}
C {lab_pin.sym} 260 2860 0 0 {name=l290 sig_type=std_logic lab=sign}
C {lab_pin.sym} 300 2890 0 1 {name=l291 sig_type=std_logic lab=trim}
C {lab_pin.sym} 300 2860 0 1 {name=l292 sig_type=std_logic lab=vss}
T {sign, raises threshold} 220 2780 0 0 0.2 0.2 {}
