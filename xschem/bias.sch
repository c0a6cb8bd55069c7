v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vrefp}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vrefn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=mode_sel}
C {opin.sym} -400 160 0 0 {name=p5 lab=ref_upp}
C {opin.sym} -400 200 0 0 {name=p6 lab=ref_upn}
C {opin.sym} -400 240 0 0 {name=p7 lab=ref_dnp}
C {opin.sym} -400 280 0 0 {name=p8 lab=ref_dnn}
C {opin.sym} -400 320 0 0 {name=p9 lab=ib_ota}
C {opin.sym} -400 360 0 0 {name=p10 lab=ib_cmp1}
C {opin.sym} -400 400 0 0 {name=p11 lab=ib_cmp2}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {iref diode} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 300 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {mirror branch, 2 uA} 220 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 580 30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {pmos diode} 500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 860 30 0 1 {name=l13 sig_type=std_logic lab=ib_ota}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {outputs, 2 uA each} 780 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MP3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1140 30 0 1 {name=l17 sig_type=std_logic lab=ib_cmp1}
C {lab_pin.sym} 1100 0 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1140 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 30 0 1 {name=l21 sig_type=std_logic lab=ib_cmp2}
C {lab_pin.sym} 1380 0 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MI1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=mode_sel}
C {lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {mode_sel driver} -60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 260 0 0 {name=MI1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 290 0 1 {name=l29 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 260 260 0 0 {name=l30 sig_type=std_logic lab=mode_sel}
C {lab_pin.sym} 300 230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 260 0 0 {name=MI2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 580 230 0 1 {name=l33 sig_type=std_logic lab=mode}
C {lab_pin.sym} 540 260 0 0 {name=l34 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 580 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 260 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MI2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 290 0 1 {name=l37 sig_type=std_logic lab=mode}
C {lab_pin.sym} 820 260 0 0 {name=l38 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 860 230 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MT1n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=ref_upp}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 20 550 0 1 {name=l43 sig_type=std_logic lab=tap_p1}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {ref_upp, 1 unit} -60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 520 0 0 {name=MT1p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 300 550 0 1 {name=l45 sig_type=std_logic lab=ref_upp}
C {lab_pin.sym} 260 520 0 0 {name=l46 sig_type=std_logic lab=mode}
C {lab_pin.sym} 300 490 0 1 {name=l47 sig_type=std_logic lab=tap_p1}
C {lab_pin.sym} 300 520 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 520 0 0 {name=MT1n4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 490 0 1 {name=l49 sig_type=std_logic lab=ref_upp}
C {lab_pin.sym} 540 520 0 0 {name=l50 sig_type=std_logic lab=mode}
C {lab_pin.sym} 580 550 0 1 {name=l51 sig_type=std_logic lab=tap_p4}
C {lab_pin.sym} 580 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {ref_upp, 4 units} 500 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MT1p4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 550 0 1 {name=l53 sig_type=std_logic lab=ref_upp}
C {lab_pin.sym} 820 520 0 0 {name=l54 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 860 490 0 1 {name=l55 sig_type=std_logic lab=tap_p4}
C {lab_pin.sym} 860 520 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 520 0 0 {name=MT2n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 490 0 1 {name=l57 sig_type=std_logic lab=ref_upn}
C {lab_pin.sym} 1100 520 0 0 {name=l58 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 1140 550 0 1 {name=l59 sig_type=std_logic lab=tap_m1}
C {lab_pin.sym} 1140 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {ref_upn, 1 unit} 1060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=MT2p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 550 0 1 {name=l61 sig_type=std_logic lab=ref_upn}
C {lab_pin.sym} 1380 520 0 0 {name=l62 sig_type=std_logic lab=mode}
C {lab_pin.sym} 1420 490 0 1 {name=l63 sig_type=std_logic lab=tap_m1}
C {lab_pin.sym} 1420 520 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MT2n4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 490 0 1 {name=l65 sig_type=std_logic lab=ref_upn}
C {lab_pin.sym} 1660 520 0 0 {name=l66 sig_type=std_logic lab=mode}
C {lab_pin.sym} 1700 550 0 1 {name=l67 sig_type=std_logic lab=tap_m4}
C {lab_pin.sym} 1700 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {ref_upn, 4 units} 1620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 520 0 0 {name=MT2p4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1980 550 0 1 {name=l69 sig_type=std_logic lab=ref_upn}
C {lab_pin.sym} 1940 520 0 0 {name=l70 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 1980 490 0 1 {name=l71 sig_type=std_logic lab=tap_m4}
C {lab_pin.sym} 1980 520 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MT3n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 750 0 1 {name=l73 sig_type=std_logic lab=ref_dnp}
C {lab_pin.sym} -20 780 0 0 {name=l74 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 20 810 0 1 {name=l75 sig_type=std_logic lab=tap_p1}
C {lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {ref_dnp, 1 unit} -60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 780 0 0 {name=MT3p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 300 810 0 1 {name=l77 sig_type=std_logic lab=ref_dnp}
C {lab_pin.sym} 260 780 0 0 {name=l78 sig_type=std_logic lab=mode}
C {lab_pin.sym} 300 750 0 1 {name=l79 sig_type=std_logic lab=tap_p1}
C {lab_pin.sym} 300 780 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 780 0 0 {name=MT3n4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 750 0 1 {name=l81 sig_type=std_logic lab=ref_dnp}
C {lab_pin.sym} 540 780 0 0 {name=l82 sig_type=std_logic lab=mode}
C {lab_pin.sym} 580 810 0 1 {name=l83 sig_type=std_logic lab=tap_p4}
C {lab_pin.sym} 580 780 0 1 {name=l84 sig_type=std_logic lab=vss}
T {ref_dnp, 4 units} 500 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=MT3p4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 810 0 1 {name=l85 sig_type=std_logic lab=ref_dnp}
C {lab_pin.sym} 820 780 0 0 {name=l86 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 860 750 0 1 {name=l87 sig_type=std_logic lab=tap_p4}
C {lab_pin.sym} 860 780 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 780 0 0 {name=MT4n1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1140 750 0 1 {name=l89 sig_type=std_logic lab=ref_dnn}
C {lab_pin.sym} 1100 780 0 0 {name=l90 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 1140 810 0 1 {name=l91 sig_type=std_logic lab=tap_m1}
C {lab_pin.sym} 1140 780 0 1 {name=l92 sig_type=std_logic lab=vss}
T {ref_dnn, 1 unit} 1060 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 780 0 0 {name=MT4p1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 810 0 1 {name=l93 sig_type=std_logic lab=ref_dnn}
C {lab_pin.sym} 1380 780 0 0 {name=l94 sig_type=std_logic lab=mode}
C {lab_pin.sym} 1420 750 0 1 {name=l95 sig_type=std_logic lab=tap_m1}
C {lab_pin.sym} 1420 780 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=MT4n4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 750 0 1 {name=l97 sig_type=std_logic lab=ref_dnn}
C {lab_pin.sym} 1660 780 0 0 {name=l98 sig_type=std_logic lab=mode}
C {lab_pin.sym} 1700 810 0 1 {name=l99 sig_type=std_logic lab=tap_m4}
C {lab_pin.sym} 1700 780 0 1 {name=l100 sig_type=std_logic lab=vss}
T {ref_dnn, 4 units} 1620 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 780 0 0 {name=MT4p4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1980 810 0 1 {name=l101 sig_type=std_logic lab=ref_dnn}
C {lab_pin.sym} 1940 780 0 0 {name=l102 sig_type=std_logic lab=mode_b}
C {lab_pin.sym} 1980 750 0 1 {name=l103 sig_type=std_logic lab=tap_m4}
C {lab_pin.sym} 1980 780 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=R1 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 1 {name=l105 sig_type=std_logic lab=ladder1}
C {lab_pin.sym} 0 1070 0 1 {name=l106 sig_type=std_logic lab=vrefn}
T {ladder unit, 2.5 kOhm, so the ladder draws 1.9 uA, and its middle taps (80 kOhm) add 19 ns to the comparator delay against 48 ns at 160 kOhm} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 1040 0 0 {name=R2 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1010 0 1 {name=l107 sig_type=std_logic lab=ladder2}
C {lab_pin.sym} 280 1070 0 1 {name=l108 sig_type=std_logic lab=ladder1}
C {sg13g2_pr/rppd.sym} 560 1040 0 0 {name=R3 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1010 0 1 {name=l109 sig_type=std_logic lab=ladder3}
C {lab_pin.sym} 560 1070 0 1 {name=l110 sig_type=std_logic lab=ladder2}
C {sg13g2_pr/rppd.sym} 840 1040 0 0 {name=R4 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1010 0 1 {name=l111 sig_type=std_logic lab=ladder4}
C {lab_pin.sym} 840 1070 0 1 {name=l112 sig_type=std_logic lab=ladder3}
C {sg13g2_pr/rppd.sym} 1120 1040 0 0 {name=R5 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1010 0 1 {name=l113 sig_type=std_logic lab=ladder5}
C {lab_pin.sym} 1120 1070 0 1 {name=l114 sig_type=std_logic lab=ladder4}
C {sg13g2_pr/rppd.sym} 1400 1040 0 0 {name=R6 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1010 0 1 {name=l115 sig_type=std_logic lab=ladder6}
C {lab_pin.sym} 1400 1070 0 1 {name=l116 sig_type=std_logic lab=ladder5}
C {sg13g2_pr/rppd.sym} 1680 1040 0 0 {name=R7 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1010 0 1 {name=l117 sig_type=std_logic lab=ladder7}
C {lab_pin.sym} 1680 1070 0 1 {name=l118 sig_type=std_logic lab=ladder6}
C {sg13g2_pr/rppd.sym} 1960 1040 0 0 {name=R8 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1010 0 1 {name=l119 sig_type=std_logic lab=ladder8}
C {lab_pin.sym} 1960 1070 0 1 {name=l120 sig_type=std_logic lab=ladder7}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R9 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l121 sig_type=std_logic lab=ladder9}
C {lab_pin.sym} 0 1330 0 1 {name=l122 sig_type=std_logic lab=ladder8}
C {sg13g2_pr/rppd.sym} 280 1300 0 0 {name=R10 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1270 0 1 {name=l123 sig_type=std_logic lab=ladder10}
C {lab_pin.sym} 280 1330 0 1 {name=l124 sig_type=std_logic lab=ladder9}
C {sg13g2_pr/rppd.sym} 560 1300 0 0 {name=R11 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1270 0 1 {name=l125 sig_type=std_logic lab=ladder11}
C {lab_pin.sym} 560 1330 0 1 {name=l126 sig_type=std_logic lab=ladder10}
C {sg13g2_pr/rppd.sym} 840 1300 0 0 {name=R12 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1270 0 1 {name=l127 sig_type=std_logic lab=ladder12}
C {lab_pin.sym} 840 1330 0 1 {name=l128 sig_type=std_logic lab=ladder11}
C {sg13g2_pr/rppd.sym} 1120 1300 0 0 {name=R13 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1270 0 1 {name=l129 sig_type=std_logic lab=ladder13}
C {lab_pin.sym} 1120 1330 0 1 {name=l130 sig_type=std_logic lab=ladder12}
C {sg13g2_pr/rppd.sym} 1400 1300 0 0 {name=R14 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1270 0 1 {name=l131 sig_type=std_logic lab=ladder14}
C {lab_pin.sym} 1400 1330 0 1 {name=l132 sig_type=std_logic lab=ladder13}
C {sg13g2_pr/rppd.sym} 1680 1300 0 0 {name=R15 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1270 0 1 {name=l133 sig_type=std_logic lab=ladder15}
C {lab_pin.sym} 1680 1330 0 1 {name=l134 sig_type=std_logic lab=ladder14}
C {sg13g2_pr/rppd.sym} 1960 1300 0 0 {name=R16 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1270 0 1 {name=l135 sig_type=std_logic lab=ladder16}
C {lab_pin.sym} 1960 1330 0 1 {name=l136 sig_type=std_logic lab=ladder15}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=R17 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 1 {name=l137 sig_type=std_logic lab=ladder17}
C {lab_pin.sym} 0 1590 0 1 {name=l138 sig_type=std_logic lab=ladder16}
C {sg13g2_pr/rppd.sym} 280 1560 0 0 {name=R18 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1530 0 1 {name=l139 sig_type=std_logic lab=ladder18}
C {lab_pin.sym} 280 1590 0 1 {name=l140 sig_type=std_logic lab=ladder17}
C {sg13g2_pr/rppd.sym} 560 1560 0 0 {name=R19 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1530 0 1 {name=l141 sig_type=std_logic lab=ladder19}
C {lab_pin.sym} 560 1590 0 1 {name=l142 sig_type=std_logic lab=ladder18}
C {sg13g2_pr/rppd.sym} 840 1560 0 0 {name=R20 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1530 0 1 {name=l143 sig_type=std_logic lab=ladder20}
C {lab_pin.sym} 840 1590 0 1 {name=l144 sig_type=std_logic lab=ladder19}
C {sg13g2_pr/rppd.sym} 1120 1560 0 0 {name=R21 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1530 0 1 {name=l145 sig_type=std_logic lab=ladder21}
C {lab_pin.sym} 1120 1590 0 1 {name=l146 sig_type=std_logic lab=ladder20}
C {sg13g2_pr/rppd.sym} 1400 1560 0 0 {name=R22 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1530 0 1 {name=l147 sig_type=std_logic lab=ladder22}
C {lab_pin.sym} 1400 1590 0 1 {name=l148 sig_type=std_logic lab=ladder21}
C {sg13g2_pr/rppd.sym} 1680 1560 0 0 {name=R23 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1530 0 1 {name=l149 sig_type=std_logic lab=ladder23}
C {lab_pin.sym} 1680 1590 0 1 {name=l150 sig_type=std_logic lab=ladder22}
C {sg13g2_pr/rppd.sym} 1960 1560 0 0 {name=R24 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1530 0 1 {name=l151 sig_type=std_logic lab=ladder24}
C {lab_pin.sym} 1960 1590 0 1 {name=l152 sig_type=std_logic lab=ladder23}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=R25 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l153 sig_type=std_logic lab=ladder25}
C {lab_pin.sym} 0 1850 0 1 {name=l154 sig_type=std_logic lab=ladder24}
C {sg13g2_pr/rppd.sym} 280 1820 0 0 {name=R26 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 1790 0 1 {name=l155 sig_type=std_logic lab=ladder26}
C {lab_pin.sym} 280 1850 0 1 {name=l156 sig_type=std_logic lab=ladder25}
C {sg13g2_pr/rppd.sym} 560 1820 0 0 {name=R27 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1790 0 1 {name=l157 sig_type=std_logic lab=ladder27}
C {lab_pin.sym} 560 1850 0 1 {name=l158 sig_type=std_logic lab=ladder26}
C {sg13g2_pr/rppd.sym} 840 1820 0 0 {name=R28 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1790 0 1 {name=l159 sig_type=std_logic lab=ladder28}
C {lab_pin.sym} 840 1850 0 1 {name=l160 sig_type=std_logic lab=ladder27}
C {sg13g2_pr/rppd.sym} 1120 1820 0 0 {name=R29 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1790 0 1 {name=l161 sig_type=std_logic lab=ladder29}
C {lab_pin.sym} 1120 1850 0 1 {name=l162 sig_type=std_logic lab=ladder28}
C {sg13g2_pr/rppd.sym} 1400 1820 0 0 {name=R30 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1790 0 1 {name=l163 sig_type=std_logic lab=ladder30}
C {lab_pin.sym} 1400 1850 0 1 {name=l164 sig_type=std_logic lab=ladder29}
C {sg13g2_pr/rppd.sym} 1680 1820 0 0 {name=R31 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1790 0 1 {name=l165 sig_type=std_logic lab=ladder31}
C {lab_pin.sym} 1680 1850 0 1 {name=l166 sig_type=std_logic lab=ladder30}
C {sg13g2_pr/rppd.sym} 1960 1820 0 0 {name=R32 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 1790 0 1 {name=l167 sig_type=std_logic lab=ladder32}
C {lab_pin.sym} 1960 1850 0 1 {name=l168 sig_type=std_logic lab=ladder31}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=R33 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2050 0 1 {name=l169 sig_type=std_logic lab=ladder33}
C {lab_pin.sym} 0 2110 0 1 {name=l170 sig_type=std_logic lab=ladder32}
C {sg13g2_pr/rppd.sym} 280 2080 0 0 {name=R34 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 2050 0 1 {name=l171 sig_type=std_logic lab=ladder34}
C {lab_pin.sym} 280 2110 0 1 {name=l172 sig_type=std_logic lab=ladder33}
C {sg13g2_pr/rppd.sym} 560 2080 0 0 {name=R35 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2050 0 1 {name=l173 sig_type=std_logic lab=ladder35}
C {lab_pin.sym} 560 2110 0 1 {name=l174 sig_type=std_logic lab=ladder34}
C {sg13g2_pr/rppd.sym} 840 2080 0 0 {name=R36 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2050 0 1 {name=l175 sig_type=std_logic lab=ladder36}
C {lab_pin.sym} 840 2110 0 1 {name=l176 sig_type=std_logic lab=ladder35}
C {sg13g2_pr/rppd.sym} 1120 2080 0 0 {name=R37 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2050 0 1 {name=l177 sig_type=std_logic lab=ladder37}
C {lab_pin.sym} 1120 2110 0 1 {name=l178 sig_type=std_logic lab=ladder36}
C {sg13g2_pr/rppd.sym} 1400 2080 0 0 {name=R38 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2050 0 1 {name=l179 sig_type=std_logic lab=ladder38}
C {lab_pin.sym} 1400 2110 0 1 {name=l180 sig_type=std_logic lab=ladder37}
C {sg13g2_pr/rppd.sym} 1680 2080 0 0 {name=R39 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2050 0 1 {name=l181 sig_type=std_logic lab=ladder39}
C {lab_pin.sym} 1680 2110 0 1 {name=l182 sig_type=std_logic lab=ladder38}
C {sg13g2_pr/rppd.sym} 1960 2080 0 0 {name=R40 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 2050 0 1 {name=l183 sig_type=std_logic lab=ladder40}
C {lab_pin.sym} 1960 2110 0 1 {name=l184 sig_type=std_logic lab=ladder39}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=R41 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2310 0 1 {name=l185 sig_type=std_logic lab=ladder41}
C {lab_pin.sym} 0 2370 0 1 {name=l186 sig_type=std_logic lab=ladder40}
C {sg13g2_pr/rppd.sym} 280 2340 0 0 {name=R42 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 2310 0 1 {name=l187 sig_type=std_logic lab=ladder42}
C {lab_pin.sym} 280 2370 0 1 {name=l188 sig_type=std_logic lab=ladder41}
C {sg13g2_pr/rppd.sym} 560 2340 0 0 {name=R43 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2310 0 1 {name=l189 sig_type=std_logic lab=ladder43}
C {lab_pin.sym} 560 2370 0 1 {name=l190 sig_type=std_logic lab=ladder42}
C {sg13g2_pr/rppd.sym} 840 2340 0 0 {name=R44 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2310 0 1 {name=l191 sig_type=std_logic lab=ladder44}
C {lab_pin.sym} 840 2370 0 1 {name=l192 sig_type=std_logic lab=ladder43}
C {sg13g2_pr/rppd.sym} 1120 2340 0 0 {name=R45 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2310 0 1 {name=l193 sig_type=std_logic lab=ladder45}
C {lab_pin.sym} 1120 2370 0 1 {name=l194 sig_type=std_logic lab=ladder44}
C {sg13g2_pr/rppd.sym} 1400 2340 0 0 {name=R46 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2310 0 1 {name=l195 sig_type=std_logic lab=ladder46}
C {lab_pin.sym} 1400 2370 0 1 {name=l196 sig_type=std_logic lab=ladder45}
C {sg13g2_pr/rppd.sym} 1680 2340 0 0 {name=R47 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2310 0 1 {name=l197 sig_type=std_logic lab=ladder47}
C {lab_pin.sym} 1680 2370 0 1 {name=l198 sig_type=std_logic lab=ladder46}
C {sg13g2_pr/rppd.sym} 1960 2340 0 0 {name=R48 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 2310 0 1 {name=l199 sig_type=std_logic lab=ladder48}
C {lab_pin.sym} 1960 2370 0 1 {name=l200 sig_type=std_logic lab=ladder47}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R49 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l201 sig_type=std_logic lab=ladder49}
C {lab_pin.sym} 0 2630 0 1 {name=l202 sig_type=std_logic lab=ladder48}
C {sg13g2_pr/rppd.sym} 280 2600 0 0 {name=R50 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 2570 0 1 {name=l203 sig_type=std_logic lab=ladder50}
C {lab_pin.sym} 280 2630 0 1 {name=l204 sig_type=std_logic lab=ladder49}
C {sg13g2_pr/rppd.sym} 560 2600 0 0 {name=R51 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2570 0 1 {name=l205 sig_type=std_logic lab=ladder51}
C {lab_pin.sym} 560 2630 0 1 {name=l206 sig_type=std_logic lab=ladder50}
C {sg13g2_pr/rppd.sym} 840 2600 0 0 {name=R52 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2570 0 1 {name=l207 sig_type=std_logic lab=ladder52}
C {lab_pin.sym} 840 2630 0 1 {name=l208 sig_type=std_logic lab=ladder51}
C {sg13g2_pr/rppd.sym} 1120 2600 0 0 {name=R53 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2570 0 1 {name=l209 sig_type=std_logic lab=ladder53}
C {lab_pin.sym} 1120 2630 0 1 {name=l210 sig_type=std_logic lab=ladder52}
C {sg13g2_pr/rppd.sym} 1400 2600 0 0 {name=R54 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2570 0 1 {name=l211 sig_type=std_logic lab=ladder54}
C {lab_pin.sym} 1400 2630 0 1 {name=l212 sig_type=std_logic lab=ladder53}
C {sg13g2_pr/rppd.sym} 1680 2600 0 0 {name=R55 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2570 0 1 {name=l213 sig_type=std_logic lab=ladder55}
C {lab_pin.sym} 1680 2630 0 1 {name=l214 sig_type=std_logic lab=ladder54}
C {sg13g2_pr/rppd.sym} 1960 2600 0 0 {name=R56 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 2570 0 1 {name=l215 sig_type=std_logic lab=ladder56}
C {lab_pin.sym} 1960 2630 0 1 {name=l216 sig_type=std_logic lab=ladder55}
C {sg13g2_pr/rppd.sym} 0 2860 0 0 {name=R57 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2830 0 1 {name=l217 sig_type=std_logic lab=ladder57}
C {lab_pin.sym} 0 2890 0 1 {name=l218 sig_type=std_logic lab=ladder56}
C {sg13g2_pr/rppd.sym} 280 2860 0 0 {name=R58 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 2830 0 1 {name=l219 sig_type=std_logic lab=ladder58}
C {lab_pin.sym} 280 2890 0 1 {name=l220 sig_type=std_logic lab=ladder57}
C {sg13g2_pr/rppd.sym} 560 2860 0 0 {name=R59 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 2830 0 1 {name=l221 sig_type=std_logic lab=ladder59}
C {lab_pin.sym} 560 2890 0 1 {name=l222 sig_type=std_logic lab=ladder58}
C {sg13g2_pr/rppd.sym} 840 2860 0 0 {name=R60 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 2830 0 1 {name=l223 sig_type=std_logic lab=tap_m4}
C {lab_pin.sym} 840 2890 0 1 {name=l224 sig_type=std_logic lab=ladder59}
C {sg13g2_pr/rppd.sym} 1120 2860 0 0 {name=R61 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2830 0 1 {name=l225 sig_type=std_logic lab=ladder61}
C {lab_pin.sym} 1120 2890 0 1 {name=l226 sig_type=std_logic lab=tap_m4}
C {sg13g2_pr/rppd.sym} 1400 2860 0 0 {name=R62 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 2830 0 1 {name=l227 sig_type=std_logic lab=ladder62}
C {lab_pin.sym} 1400 2890 0 1 {name=l228 sig_type=std_logic lab=ladder61}
C {sg13g2_pr/rppd.sym} 1680 2860 0 0 {name=R63 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 2830 0 1 {name=l229 sig_type=std_logic lab=tap_m1}
C {lab_pin.sym} 1680 2890 0 1 {name=l230 sig_type=std_logic lab=ladder62}
C {sg13g2_pr/rppd.sym} 1960 2860 0 0 {name=R64 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 2830 0 1 {name=l231 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 1960 2890 0 1 {name=l232 sig_type=std_logic lab=tap_m1}
C {sg13g2_pr/rppd.sym} 0 3120 0 0 {name=R65 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3090 0 1 {name=l233 sig_type=std_logic lab=tap_p1}
C {lab_pin.sym} 0 3150 0 1 {name=l234 sig_type=std_logic lab=tap_mid}
C {sg13g2_pr/rppd.sym} 280 3120 0 0 {name=R66 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 3090 0 1 {name=l235 sig_type=std_logic lab=ladder66}
C {lab_pin.sym} 280 3150 0 1 {name=l236 sig_type=std_logic lab=tap_p1}
C {sg13g2_pr/rppd.sym} 560 3120 0 0 {name=R67 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3090 0 1 {name=l237 sig_type=std_logic lab=ladder67}
C {lab_pin.sym} 560 3150 0 1 {name=l238 sig_type=std_logic lab=ladder66}
C {sg13g2_pr/rppd.sym} 840 3120 0 0 {name=R68 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3090 0 1 {name=l239 sig_type=std_logic lab=tap_p4}
C {lab_pin.sym} 840 3150 0 1 {name=l240 sig_type=std_logic lab=ladder67}
C {sg13g2_pr/rppd.sym} 1120 3120 0 0 {name=R69 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3090 0 1 {name=l241 sig_type=std_logic lab=ladder69}
C {lab_pin.sym} 1120 3150 0 1 {name=l242 sig_type=std_logic lab=tap_p4}
C {sg13g2_pr/rppd.sym} 1400 3120 0 0 {name=R70 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3090 0 1 {name=l243 sig_type=std_logic lab=ladder70}
C {lab_pin.sym} 1400 3150 0 1 {name=l244 sig_type=std_logic lab=ladder69}
C {sg13g2_pr/rppd.sym} 1680 3120 0 0 {name=R71 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3090 0 1 {name=l245 sig_type=std_logic lab=ladder71}
C {lab_pin.sym} 1680 3150 0 1 {name=l246 sig_type=std_logic lab=ladder70}
C {sg13g2_pr/rppd.sym} 1960 3120 0 0 {name=R72 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 3090 0 1 {name=l247 sig_type=std_logic lab=ladder72}
C {lab_pin.sym} 1960 3150 0 1 {name=l248 sig_type=std_logic lab=ladder71}
C {sg13g2_pr/rppd.sym} 0 3380 0 0 {name=R73 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3350 0 1 {name=l249 sig_type=std_logic lab=ladder73}
C {lab_pin.sym} 0 3410 0 1 {name=l250 sig_type=std_logic lab=ladder72}
C {sg13g2_pr/rppd.sym} 280 3380 0 0 {name=R74 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 3350 0 1 {name=l251 sig_type=std_logic lab=ladder74}
C {lab_pin.sym} 280 3410 0 1 {name=l252 sig_type=std_logic lab=ladder73}
C {sg13g2_pr/rppd.sym} 560 3380 0 0 {name=R75 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3350 0 1 {name=l253 sig_type=std_logic lab=ladder75}
C {lab_pin.sym} 560 3410 0 1 {name=l254 sig_type=std_logic lab=ladder74}
C {sg13g2_pr/rppd.sym} 840 3380 0 0 {name=R76 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3350 0 1 {name=l255 sig_type=std_logic lab=ladder76}
C {lab_pin.sym} 840 3410 0 1 {name=l256 sig_type=std_logic lab=ladder75}
C {sg13g2_pr/rppd.sym} 1120 3380 0 0 {name=R77 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3350 0 1 {name=l257 sig_type=std_logic lab=ladder77}
C {lab_pin.sym} 1120 3410 0 1 {name=l258 sig_type=std_logic lab=ladder76}
C {sg13g2_pr/rppd.sym} 1400 3380 0 0 {name=R78 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3350 0 1 {name=l259 sig_type=std_logic lab=ladder78}
C {lab_pin.sym} 1400 3410 0 1 {name=l260 sig_type=std_logic lab=ladder77}
C {sg13g2_pr/rppd.sym} 1680 3380 0 0 {name=R79 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3350 0 1 {name=l261 sig_type=std_logic lab=ladder79}
C {lab_pin.sym} 1680 3410 0 1 {name=l262 sig_type=std_logic lab=ladder78}
C {sg13g2_pr/rppd.sym} 1960 3380 0 0 {name=R80 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 3350 0 1 {name=l263 sig_type=std_logic lab=ladder80}
C {lab_pin.sym} 1960 3410 0 1 {name=l264 sig_type=std_logic lab=ladder79}
C {sg13g2_pr/rppd.sym} 0 3640 0 0 {name=R81 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3610 0 1 {name=l265 sig_type=std_logic lab=ladder81}
C {lab_pin.sym} 0 3670 0 1 {name=l266 sig_type=std_logic lab=ladder80}
C {sg13g2_pr/rppd.sym} 280 3640 0 0 {name=R82 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 3610 0 1 {name=l267 sig_type=std_logic lab=ladder82}
C {lab_pin.sym} 280 3670 0 1 {name=l268 sig_type=std_logic lab=ladder81}
C {sg13g2_pr/rppd.sym} 560 3640 0 0 {name=R83 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3610 0 1 {name=l269 sig_type=std_logic lab=ladder83}
C {lab_pin.sym} 560 3670 0 1 {name=l270 sig_type=std_logic lab=ladder82}
C {sg13g2_pr/rppd.sym} 840 3640 0 0 {name=R84 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3610 0 1 {name=l271 sig_type=std_logic lab=ladder84}
C {lab_pin.sym} 840 3670 0 1 {name=l272 sig_type=std_logic lab=ladder83}
C {sg13g2_pr/rppd.sym} 1120 3640 0 0 {name=R85 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3610 0 1 {name=l273 sig_type=std_logic lab=ladder85}
C {lab_pin.sym} 1120 3670 0 1 {name=l274 sig_type=std_logic lab=ladder84}
C {sg13g2_pr/rppd.sym} 1400 3640 0 0 {name=R86 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3610 0 1 {name=l275 sig_type=std_logic lab=ladder86}
C {lab_pin.sym} 1400 3670 0 1 {name=l276 sig_type=std_logic lab=ladder85}
C {sg13g2_pr/rppd.sym} 1680 3640 0 0 {name=R87 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3610 0 1 {name=l277 sig_type=std_logic lab=ladder87}
C {lab_pin.sym} 1680 3670 0 1 {name=l278 sig_type=std_logic lab=ladder86}
C {sg13g2_pr/rppd.sym} 1960 3640 0 0 {name=R88 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 3610 0 1 {name=l279 sig_type=std_logic lab=ladder88}
C {lab_pin.sym} 1960 3670 0 1 {name=l280 sig_type=std_logic lab=ladder87}
C {sg13g2_pr/rppd.sym} 0 3900 0 0 {name=R89 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3870 0 1 {name=l281 sig_type=std_logic lab=ladder89}
C {lab_pin.sym} 0 3930 0 1 {name=l282 sig_type=std_logic lab=ladder88}
C {sg13g2_pr/rppd.sym} 280 3900 0 0 {name=R90 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 3870 0 1 {name=l283 sig_type=std_logic lab=ladder90}
C {lab_pin.sym} 280 3930 0 1 {name=l284 sig_type=std_logic lab=ladder89}
C {sg13g2_pr/rppd.sym} 560 3900 0 0 {name=R91 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3870 0 1 {name=l285 sig_type=std_logic lab=ladder91}
C {lab_pin.sym} 560 3930 0 1 {name=l286 sig_type=std_logic lab=ladder90}
C {sg13g2_pr/rppd.sym} 840 3900 0 0 {name=R92 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3870 0 1 {name=l287 sig_type=std_logic lab=ladder92}
C {lab_pin.sym} 840 3930 0 1 {name=l288 sig_type=std_logic lab=ladder91}
C {sg13g2_pr/rppd.sym} 1120 3900 0 0 {name=R93 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3870 0 1 {name=l289 sig_type=std_logic lab=ladder93}
C {lab_pin.sym} 1120 3930 0 1 {name=l290 sig_type=std_logic lab=ladder92}
C {sg13g2_pr/rppd.sym} 1400 3900 0 0 {name=R94 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 3870 0 1 {name=l291 sig_type=std_logic lab=ladder94}
C {lab_pin.sym} 1400 3930 0 1 {name=l292 sig_type=std_logic lab=ladder93}
C {sg13g2_pr/rppd.sym} 1680 3900 0 0 {name=R95 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3870 0 1 {name=l293 sig_type=std_logic lab=ladder95}
C {lab_pin.sym} 1680 3930 0 1 {name=l294 sig_type=std_logic lab=ladder94}
C {sg13g2_pr/rppd.sym} 1960 3900 0 0 {name=R96 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 3870 0 1 {name=l295 sig_type=std_logic lab=ladder96}
C {lab_pin.sym} 1960 3930 0 1 {name=l296 sig_type=std_logic lab=ladder95}
C {sg13g2_pr/rppd.sym} 0 4160 0 0 {name=R97 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4130 0 1 {name=l297 sig_type=std_logic lab=ladder97}
C {lab_pin.sym} 0 4190 0 1 {name=l298 sig_type=std_logic lab=ladder96}
C {sg13g2_pr/rppd.sym} 280 4160 0 0 {name=R98 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 4130 0 1 {name=l299 sig_type=std_logic lab=ladder98}
C {lab_pin.sym} 280 4190 0 1 {name=l300 sig_type=std_logic lab=ladder97}
C {sg13g2_pr/rppd.sym} 560 4160 0 0 {name=R99 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 4130 0 1 {name=l301 sig_type=std_logic lab=ladder99}
C {lab_pin.sym} 560 4190 0 1 {name=l302 sig_type=std_logic lab=ladder98}
C {sg13g2_pr/rppd.sym} 840 4160 0 0 {name=R100 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4130 0 1 {name=l303 sig_type=std_logic lab=ladder100}
C {lab_pin.sym} 840 4190 0 1 {name=l304 sig_type=std_logic lab=ladder99}
C {sg13g2_pr/rppd.sym} 1120 4160 0 0 {name=R101 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 4130 0 1 {name=l305 sig_type=std_logic lab=ladder101}
C {lab_pin.sym} 1120 4190 0 1 {name=l306 sig_type=std_logic lab=ladder100}
C {sg13g2_pr/rppd.sym} 1400 4160 0 0 {name=R102 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 4130 0 1 {name=l307 sig_type=std_logic lab=ladder102}
C {lab_pin.sym} 1400 4190 0 1 {name=l308 sig_type=std_logic lab=ladder101}
C {sg13g2_pr/rppd.sym} 1680 4160 0 0 {name=R103 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4130 0 1 {name=l309 sig_type=std_logic lab=ladder103}
C {lab_pin.sym} 1680 4190 0 1 {name=l310 sig_type=std_logic lab=ladder102}
C {sg13g2_pr/rppd.sym} 1960 4160 0 0 {name=R104 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 4130 0 1 {name=l311 sig_type=std_logic lab=ladder104}
C {lab_pin.sym} 1960 4190 0 1 {name=l312 sig_type=std_logic lab=ladder103}
C {sg13g2_pr/rppd.sym} 0 4420 0 0 {name=R105 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4390 0 1 {name=l313 sig_type=std_logic lab=ladder105}
C {lab_pin.sym} 0 4450 0 1 {name=l314 sig_type=std_logic lab=ladder104}
C {sg13g2_pr/rppd.sym} 280 4420 0 0 {name=R106 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 4390 0 1 {name=l315 sig_type=std_logic lab=ladder106}
C {lab_pin.sym} 280 4450 0 1 {name=l316 sig_type=std_logic lab=ladder105}
C {sg13g2_pr/rppd.sym} 560 4420 0 0 {name=R107 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 4390 0 1 {name=l317 sig_type=std_logic lab=ladder107}
C {lab_pin.sym} 560 4450 0 1 {name=l318 sig_type=std_logic lab=ladder106}
C {sg13g2_pr/rppd.sym} 840 4420 0 0 {name=R108 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4390 0 1 {name=l319 sig_type=std_logic lab=ladder108}
C {lab_pin.sym} 840 4450 0 1 {name=l320 sig_type=std_logic lab=ladder107}
C {sg13g2_pr/rppd.sym} 1120 4420 0 0 {name=R109 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 4390 0 1 {name=l321 sig_type=std_logic lab=ladder109}
C {lab_pin.sym} 1120 4450 0 1 {name=l322 sig_type=std_logic lab=ladder108}
C {sg13g2_pr/rppd.sym} 1400 4420 0 0 {name=R110 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 4390 0 1 {name=l323 sig_type=std_logic lab=ladder110}
C {lab_pin.sym} 1400 4450 0 1 {name=l324 sig_type=std_logic lab=ladder109}
C {sg13g2_pr/rppd.sym} 1680 4420 0 0 {name=R111 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4390 0 1 {name=l325 sig_type=std_logic lab=ladder111}
C {lab_pin.sym} 1680 4450 0 1 {name=l326 sig_type=std_logic lab=ladder110}
C {sg13g2_pr/rppd.sym} 1960 4420 0 0 {name=R112 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 4390 0 1 {name=l327 sig_type=std_logic lab=ladder112}
C {lab_pin.sym} 1960 4450 0 1 {name=l328 sig_type=std_logic lab=ladder111}
C {sg13g2_pr/rppd.sym} 0 4680 0 0 {name=R113 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4650 0 1 {name=l329 sig_type=std_logic lab=ladder113}
C {lab_pin.sym} 0 4710 0 1 {name=l330 sig_type=std_logic lab=ladder112}
C {sg13g2_pr/rppd.sym} 280 4680 0 0 {name=R114 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 4650 0 1 {name=l331 sig_type=std_logic lab=ladder114}
C {lab_pin.sym} 280 4710 0 1 {name=l332 sig_type=std_logic lab=ladder113}
C {sg13g2_pr/rppd.sym} 560 4680 0 0 {name=R115 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 4650 0 1 {name=l333 sig_type=std_logic lab=ladder115}
C {lab_pin.sym} 560 4710 0 1 {name=l334 sig_type=std_logic lab=ladder114}
C {sg13g2_pr/rppd.sym} 840 4680 0 0 {name=R116 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4650 0 1 {name=l335 sig_type=std_logic lab=ladder116}
C {lab_pin.sym} 840 4710 0 1 {name=l336 sig_type=std_logic lab=ladder115}
C {sg13g2_pr/rppd.sym} 1120 4680 0 0 {name=R117 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 4650 0 1 {name=l337 sig_type=std_logic lab=ladder117}
C {lab_pin.sym} 1120 4710 0 1 {name=l338 sig_type=std_logic lab=ladder116}
C {sg13g2_pr/rppd.sym} 1400 4680 0 0 {name=R118 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 4650 0 1 {name=l339 sig_type=std_logic lab=ladder118}
C {lab_pin.sym} 1400 4710 0 1 {name=l340 sig_type=std_logic lab=ladder117}
C {sg13g2_pr/rppd.sym} 1680 4680 0 0 {name=R119 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4650 0 1 {name=l341 sig_type=std_logic lab=ladder119}
C {lab_pin.sym} 1680 4710 0 1 {name=l342 sig_type=std_logic lab=ladder118}
C {sg13g2_pr/rppd.sym} 1960 4680 0 0 {name=R120 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 4650 0 1 {name=l343 sig_type=std_logic lab=ladder120}
C {lab_pin.sym} 1960 4710 0 1 {name=l344 sig_type=std_logic lab=ladder119}
C {sg13g2_pr/rppd.sym} 0 4940 0 0 {name=R121 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4910 0 1 {name=l345 sig_type=std_logic lab=ladder121}
C {lab_pin.sym} 0 4970 0 1 {name=l346 sig_type=std_logic lab=ladder120}
C {sg13g2_pr/rppd.sym} 280 4940 0 0 {name=R122 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 4910 0 1 {name=l347 sig_type=std_logic lab=ladder122}
C {lab_pin.sym} 280 4970 0 1 {name=l348 sig_type=std_logic lab=ladder121}
C {sg13g2_pr/rppd.sym} 560 4940 0 0 {name=R123 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 4910 0 1 {name=l349 sig_type=std_logic lab=ladder123}
C {lab_pin.sym} 560 4970 0 1 {name=l350 sig_type=std_logic lab=ladder122}
C {sg13g2_pr/rppd.sym} 840 4940 0 0 {name=R124 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 4910 0 1 {name=l351 sig_type=std_logic lab=ladder124}
C {lab_pin.sym} 840 4970 0 1 {name=l352 sig_type=std_logic lab=ladder123}
C {sg13g2_pr/rppd.sym} 1120 4940 0 0 {name=R125 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 4910 0 1 {name=l353 sig_type=std_logic lab=ladder125}
C {lab_pin.sym} 1120 4970 0 1 {name=l354 sig_type=std_logic lab=ladder124}
C {sg13g2_pr/rppd.sym} 1400 4940 0 0 {name=R126 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 4910 0 1 {name=l355 sig_type=std_logic lab=ladder126}
C {lab_pin.sym} 1400 4970 0 1 {name=l356 sig_type=std_logic lab=ladder125}
C {sg13g2_pr/rppd.sym} 1680 4940 0 0 {name=R127 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 4910 0 1 {name=l357 sig_type=std_logic lab=ladder127}
C {lab_pin.sym} 1680 4970 0 1 {name=l358 sig_type=std_logic lab=ladder126}
C {sg13g2_pr/rppd.sym} 1960 4940 0 0 {name=R128 w=0.5u l=4.593u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 4910 0 1 {name=l359 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1960 4970 0 1 {name=l360 sig_type=std_logic lab=ladder127}
