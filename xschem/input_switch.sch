v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vinp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vinn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 120 0 0 {name=p4 lab=sumn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=park}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cp0 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=botp}
T {c_in, 16 cu} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 280 0 0 0 {name=Cn0 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l3 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 280 30 0 1 {name=l4 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=Cp1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l5 sig_type=std_logic lab=sump}
C {lab_pin.sym} 560 30 0 1 {name=l6 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=Cn1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l7 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 840 30 0 1 {name=l8 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=Cp2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l9 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1120 30 0 1 {name=l10 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Cn2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l11 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1400 30 0 1 {name=l12 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=Cp3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l13 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1680 30 0 1 {name=l14 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1960 0 0 0 {name=Cn3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 1 {name=l15 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1960 30 0 1 {name=l16 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Cp4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l17 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 290 0 1 {name=l18 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 280 260 0 0 {name=Cn4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l19 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 280 290 0 1 {name=l20 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 560 260 0 0 {name=Cp5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 560 230 0 1 {name=l21 sig_type=std_logic lab=sump}
C {lab_pin.sym} 560 290 0 1 {name=l22 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=Cn5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l23 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 840 290 0 1 {name=l24 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1120 260 0 0 {name=Cp6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 230 0 1 {name=l25 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1120 290 0 1 {name=l26 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1400 260 0 0 {name=Cn6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 230 0 1 {name=l27 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1400 290 0 1 {name=l28 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=Cp7 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l29 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1680 290 0 1 {name=l30 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1960 260 0 0 {name=Cn7 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 230 0 1 {name=l31 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1960 290 0 1 {name=l32 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=Cp8 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l33 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 550 0 1 {name=l34 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 280 520 0 0 {name=Cn8 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l35 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 280 550 0 1 {name=l36 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 560 520 0 0 {name=Cp9 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 560 490 0 1 {name=l37 sig_type=std_logic lab=sump}
C {lab_pin.sym} 560 550 0 1 {name=l38 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 840 520 0 0 {name=Cn9 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 840 490 0 1 {name=l39 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 840 550 0 1 {name=l40 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1120 520 0 0 {name=Cp10 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l41 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1120 550 0 1 {name=l42 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1400 520 0 0 {name=Cn10 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 490 0 1 {name=l43 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1400 550 0 1 {name=l44 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1680 520 0 0 {name=Cp11 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 490 0 1 {name=l45 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1680 550 0 1 {name=l46 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1960 520 0 0 {name=Cn11 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 490 0 1 {name=l47 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1960 550 0 1 {name=l48 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=Cp12 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l49 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 810 0 1 {name=l50 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 280 780 0 0 {name=Cn12 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l51 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 280 810 0 1 {name=l52 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 560 780 0 0 {name=Cp13 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 560 750 0 1 {name=l53 sig_type=std_logic lab=sump}
C {lab_pin.sym} 560 810 0 1 {name=l54 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=Cn13 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 840 750 0 1 {name=l55 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 840 810 0 1 {name=l56 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1120 780 0 0 {name=Cp14 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l57 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1120 810 0 1 {name=l58 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1400 780 0 0 {name=Cn14 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 750 0 1 {name=l59 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1400 810 0 1 {name=l60 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1680 780 0 0 {name=Cp15 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 750 0 1 {name=l61 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1680 810 0 1 {name=l62 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1960 780 0 0 {name=Cn15 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1960 750 0 1 {name=l63 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1960 810 0 1 {name=l64 sig_type=std_logic lab=botn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1070 0 1 {name=l65 sig_type=std_logic lab=pkb}
C {lab_pin.sym} -20 1040 0 0 {name=l66 sig_type=std_logic lab=park}
C {lab_pin.sym} 20 1010 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {park driver} -60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1040 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 300 1010 0 1 {name=l69 sig_type=std_logic lab=pkb}
C {lab_pin.sym} 260 1040 0 0 {name=l70 sig_type=std_logic lab=park}
C {lab_pin.sym} 300 1070 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1040 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1040 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 580 1070 0 1 {name=l73 sig_type=std_logic lab=pk}
C {lab_pin.sym} 540 1040 0 0 {name=l74 sig_type=std_logic lab=pkb}
C {lab_pin.sym} 580 1010 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1040 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 1010 0 1 {name=l77 sig_type=std_logic lab=pk}
C {lab_pin.sym} 820 1040 0 0 {name=l78 sig_type=std_logic lab=pkb}
C {lab_pin.sym} 860 1070 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1040 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1330 0 1 {name=l81 sig_type=std_logic lab=pke_mid}
C {lab_pin.sym} -20 1300 0 0 {name=l82 sig_type=std_logic lab=pkb}
C {lab_pin.sym} 20 1270 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {park enable, waits for ing low} -60 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1300 0 0 {name=MP3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 300 1330 0 1 {name=l85 sig_type=std_logic lab=pke}
C {lab_pin.sym} 260 1300 0 0 {name=l86 sig_type=std_logic lab=ing}
C {lab_pin.sym} 300 1270 0 1 {name=l87 sig_type=std_logic lab=pke_mid}
C {lab_pin.sym} 300 1300 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1300 0 0 {name=MN3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 580 1270 0 1 {name=l89 sig_type=std_logic lab=pke}
C {lab_pin.sym} 540 1300 0 0 {name=l90 sig_type=std_logic lab=pkb}
C {lab_pin.sym} 580 1330 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1300 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MN3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 1270 0 1 {name=l93 sig_type=std_logic lab=pke}
C {lab_pin.sym} 820 1300 0 0 {name=l94 sig_type=std_logic lab=ing}
C {lab_pin.sym} 860 1330 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1300 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1300 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1140 1330 0 1 {name=l97 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 1100 1300 0 0 {name=l98 sig_type=std_logic lab=pke}
C {lab_pin.sym} 1140 1270 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1300 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {park pmos gate} 1060 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1300 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 1270 0 1 {name=l101 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 1380 1300 0 0 {name=l102 sig_type=std_logic lab=pke}
C {lab_pin.sym} 1420 1330 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1300 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 1330 0 1 {name=l105 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 1660 1300 0 0 {name=l106 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 1700 1270 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1300 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {park nmos gate} 1620 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1300 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1980 1270 0 1 {name=l109 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 1940 1300 0 0 {name=l110 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 1980 1330 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1300 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MP6a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1590 0 1 {name=l113 sig_type=std_logic lab=ine_mid}
C {lab_pin.sym} -20 1560 0 0 {name=l114 sig_type=std_logic lab=pk}
C {lab_pin.sym} 20 1530 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {input enable, waits for pkg low} -60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1560 0 0 {name=MP6b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 300 1590 0 1 {name=l117 sig_type=std_logic lab=ine}
C {lab_pin.sym} 260 1560 0 0 {name=l118 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 300 1530 0 1 {name=l119 sig_type=std_logic lab=ine_mid}
C {lab_pin.sym} 300 1560 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1560 0 0 {name=MN6a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 580 1530 0 1 {name=l121 sig_type=std_logic lab=ine}
C {lab_pin.sym} 540 1560 0 0 {name=l122 sig_type=std_logic lab=pk}
C {lab_pin.sym} 580 1590 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1560 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=MN6b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 860 1530 0 1 {name=l125 sig_type=std_logic lab=ine}
C {lab_pin.sym} 820 1560 0 0 {name=l126 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 860 1590 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1560 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1560 0 0 {name=MP7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1140 1590 0 1 {name=l129 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 1100 1560 0 0 {name=l130 sig_type=std_logic lab=ine}
C {lab_pin.sym} 1140 1530 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1560 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {input pmos gate} 1060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 1530 0 1 {name=l133 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 1380 1560 0 0 {name=l134 sig_type=std_logic lab=ine}
C {lab_pin.sym} 1420 1590 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1560 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MP8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1700 1590 0 1 {name=l137 sig_type=std_logic lab=ing}
C {lab_pin.sym} 1660 1560 0 0 {name=l138 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 1700 1530 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1560 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {input nmos gate} 1620 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1560 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1980 1530 0 1 {name=l141 sig_type=std_logic lab=ing}
C {lab_pin.sym} 1940 1560 0 0 {name=l142 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 1980 1590 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1560 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNip l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 20 1790 0 1 {name=l145 sig_type=std_logic lab=botp}
C {lab_pin.sym} -20 1820 0 0 {name=l146 sig_type=std_logic lab=ing}
C {lab_pin.sym} 20 1850 0 1 {name=l147 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 20 1820 0 1 {name=l148 sig_type=std_logic lab=vss}
T {input tg, 9 k worst ss cold} -60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1820 0 0 {name=MPip l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 300 1850 0 1 {name=l149 sig_type=std_logic lab=botp}
C {lab_pin.sym} 260 1820 0 0 {name=l150 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 300 1790 0 1 {name=l151 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 300 1820 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1820 0 0 {name=MNin l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 580 1790 0 1 {name=l153 sig_type=std_logic lab=botn}
C {lab_pin.sym} 540 1820 0 0 {name=l154 sig_type=std_logic lab=ing}
C {lab_pin.sym} 580 1850 0 1 {name=l155 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 580 1820 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=MPin l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 860 1850 0 1 {name=l157 sig_type=std_logic lab=botn}
C {lab_pin.sym} 820 1820 0 0 {name=l158 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 860 1790 0 1 {name=l159 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 860 1820 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1820 0 0 {name=MNkp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1140 1790 0 1 {name=l161 sig_type=std_logic lab=botp}
C {lab_pin.sym} 1100 1820 0 0 {name=l162 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 1140 1850 0 1 {name=l163 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1140 1820 0 1 {name=l164 sig_type=std_logic lab=vss}
T {park tg, pmos carries 0.7 V} 1060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1820 0 0 {name=MPkp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 1850 0 1 {name=l165 sig_type=std_logic lab=botp}
C {lab_pin.sym} 1380 1820 0 0 {name=l166 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 1420 1790 0 1 {name=l167 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 1820 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1820 0 0 {name=MNkn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 1790 0 1 {name=l169 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1660 1820 0 0 {name=l170 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 1700 1850 0 1 {name=l171 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1700 1820 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 1820 0 0 {name=MPkn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1980 1850 0 1 {name=l173 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1940 1820 0 0 {name=l174 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 1980 1790 0 1 {name=l175 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1980 1820 0 1 {name=l176 sig_type=std_logic lab=vdd}
