v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vinp}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vinn}
C {iopin.sym} -400 -960 0 0 {name=p3 lab=sump}
C {iopin.sym} -400 -940 0 0 {name=p4 lab=sumn}
C {iopin.sym} -400 -920 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -900 0 0 {name=p6 lab=park}
C {iopin.sym} -400 -880 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -860 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -600 0 0 {name=Cp0 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 1 {name=l1 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 -570 0 1 {name=l2 sig_type=std_logic lab=botp}
T {c_in, 16 cu} 40 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=Cn0 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 1 {name=l3 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 -370 0 1 {name=l4 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 100 -600 0 0 {name=Cp1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -630 0 1 {name=l5 sig_type=std_logic lab=sump}
C {lab_pin.sym} 100 -570 0 1 {name=l6 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 100 -400 0 0 {name=Cn1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 100 -430 0 1 {name=l7 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 100 -370 0 1 {name=l8 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 200 -600 0 0 {name=Cp2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -630 0 1 {name=l9 sig_type=std_logic lab=sump}
C {lab_pin.sym} 200 -570 0 1 {name=l10 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=Cn2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -430 0 1 {name=l11 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 200 -370 0 1 {name=l12 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=Cp3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l13 sig_type=std_logic lab=sump}
C {lab_pin.sym} 300 -570 0 1 {name=l14 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=Cn3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 1 {name=l15 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 300 -370 0 1 {name=l16 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=Cp4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -630 0 1 {name=l17 sig_type=std_logic lab=sump}
C {lab_pin.sym} 400 -570 0 1 {name=l18 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=Cn4 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -430 0 1 {name=l19 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 400 -370 0 1 {name=l20 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 500 -600 0 0 {name=Cp5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -630 0 1 {name=l21 sig_type=std_logic lab=sump}
C {lab_pin.sym} 500 -570 0 1 {name=l22 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=Cn5 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 500 -430 0 1 {name=l23 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 500 -370 0 1 {name=l24 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=Cp6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 1 {name=l25 sig_type=std_logic lab=sump}
C {lab_pin.sym} 600 -570 0 1 {name=l26 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=Cn6 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l27 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 600 -370 0 1 {name=l28 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 700 -600 0 0 {name=Cp7 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -630 0 1 {name=l29 sig_type=std_logic lab=sump}
C {lab_pin.sym} 700 -570 0 1 {name=l30 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 700 -400 0 0 {name=Cn7 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -430 0 1 {name=l31 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 700 -370 0 1 {name=l32 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 800 -600 0 0 {name=Cp8 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -630 0 1 {name=l33 sig_type=std_logic lab=sump}
C {lab_pin.sym} 800 -570 0 1 {name=l34 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=Cn8 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l35 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 800 -370 0 1 {name=l36 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 900 -600 0 0 {name=Cp9 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -630 0 1 {name=l37 sig_type=std_logic lab=sump}
C {lab_pin.sym} 900 -570 0 1 {name=l38 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=Cn9 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 1 {name=l39 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 900 -370 0 1 {name=l40 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=Cp10 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=l41 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1000 -570 0 1 {name=l42 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=Cn10 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 1 {name=l43 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1000 -370 0 1 {name=l44 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1100 -600 0 0 {name=Cp11 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -630 0 1 {name=l45 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1100 -570 0 1 {name=l46 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=Cn11 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 1 {name=l47 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1100 -370 0 1 {name=l48 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=Cp12 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 1 {name=l49 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1200 -570 0 1 {name=l50 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1200 -400 0 0 {name=Cn12 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 1 {name=l51 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1200 -370 0 1 {name=l52 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1300 -600 0 0 {name=Cp13 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -630 0 1 {name=l53 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1300 -570 0 1 {name=l54 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1300 -400 0 0 {name=Cn13 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l55 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1300 -370 0 1 {name=l56 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1400 -600 0 0 {name=Cp14 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -630 0 1 {name=l57 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1400 -570 0 1 {name=l58 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=Cn14 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -430 0 1 {name=l59 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1400 -370 0 1 {name=l60 sig_type=std_logic lab=botn}
C {sg13g2_pr/cap_cmim.sym} 1500 -600 0 0 {name=Cp15 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 1 {name=l61 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1500 -570 0 1 {name=l62 sig_type=std_logic lab=botp}
C {sg13g2_pr/cap_cmim.sym} 1500 -400 0 0 {name=Cn15 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 1 {name=l63 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 1500 -370 0 1 {name=l64 sig_type=std_logic lab=botn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -70 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -40 0 0 {name=l66 sig_type=std_logic lab=park}
C {lab_pin.sym} 20 -10 0 1 {name=l67 sig_type=std_logic lab=pkb}
C {lab_pin.sym} 20 -40 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 10 0 1 {name=l69 sig_type=std_logic lab=pkb}
C {lab_pin.sym} -20 40 0 0 {name=l70 sig_type=std_logic lab=park}
C {lab_pin.sym} 20 70 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 40 0 1 {name=l72 sig_type=std_logic lab=vss}
T {park driver} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 230 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l74 sig_type=std_logic lab=pkb}
C {lab_pin.sym} 20 290 0 1 {name=l75 sig_type=std_logic lab=pk}
C {lab_pin.sym} 20 260 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 310 0 1 {name=l77 sig_type=std_logic lab=pk}
C {lab_pin.sym} -20 340 0 0 {name=l78 sig_type=std_logic lab=pkb}
C {lab_pin.sym} 20 370 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -130 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l82 sig_type=std_logic lab=pkb}
C {lab_pin.sym} 420 -70 0 1 {name=l83 sig_type=std_logic lab=pke_mid}
C {lab_pin.sym} 420 -100 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -30 0 0 {name=MP3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 -60 0 1 {name=l85 sig_type=std_logic lab=pke_mid}
C {lab_pin.sym} 380 -30 0 0 {name=l86 sig_type=std_logic lab=ing}
C {lab_pin.sym} 420 0 0 1 {name=l87 sig_type=std_logic lab=pke}
C {lab_pin.sym} 420 -30 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MN3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 30 0 1 {name=l89 sig_type=std_logic lab=pke}
C {lab_pin.sym} 380 60 0 0 {name=l90 sig_type=std_logic lab=pkb}
C {lab_pin.sym} 420 90 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=MN3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 540 30 0 1 {name=l93 sig_type=std_logic lab=pke}
C {lab_pin.sym} 500 60 0 0 {name=l94 sig_type=std_logic lab=ing}
C {lab_pin.sym} 540 90 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 60 0 1 {name=l96 sig_type=std_logic lab=vss}
T {park enable, waits for ing low} 340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 260 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 230 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 260 0 0 {name=l98 sig_type=std_logic lab=pke}
C {lab_pin.sym} 420 290 0 1 {name=l99 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 420 260 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 340 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 310 0 1 {name=l101 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 380 340 0 0 {name=l102 sig_type=std_logic lab=pke}
C {lab_pin.sym} 420 370 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 340 0 1 {name=l104 sig_type=std_logic lab=vss}
T {park pmos gate} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 560 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 530 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 560 0 0 {name=l106 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 420 590 0 1 {name=l107 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 420 560 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 640 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 610 0 1 {name=l109 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 380 640 0 0 {name=l110 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 420 670 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 640 0 1 {name=l112 sig_type=std_logic lab=vss}
T {park nmos gate} 340 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP6a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -130 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l114 sig_type=std_logic lab=pk}
C {lab_pin.sym} 820 -70 0 1 {name=l115 sig_type=std_logic lab=ine_mid}
C {lab_pin.sym} 820 -100 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -30 0 0 {name=MP6b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -60 0 1 {name=l117 sig_type=std_logic lab=ine_mid}
C {lab_pin.sym} 780 -30 0 0 {name=l118 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 820 0 0 1 {name=l119 sig_type=std_logic lab=ine}
C {lab_pin.sym} 820 -30 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=MN6a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 30 0 1 {name=l121 sig_type=std_logic lab=ine}
C {lab_pin.sym} 780 60 0 0 {name=l122 sig_type=std_logic lab=pk}
C {lab_pin.sym} 820 90 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 60 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 60 0 0 {name=MN6b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 940 30 0 1 {name=l125 sig_type=std_logic lab=ine}
C {lab_pin.sym} 900 60 0 0 {name=l126 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 940 90 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 60 0 1 {name=l128 sig_type=std_logic lab=vss}
T {input enable, waits for pkg low} 740 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MP7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 230 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 260 0 0 {name=l130 sig_type=std_logic lab=ine}
C {lab_pin.sym} 820 290 0 1 {name=l131 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 820 260 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 340 0 0 {name=MN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 310 0 1 {name=l133 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 780 340 0 0 {name=l134 sig_type=std_logic lab=ine}
C {lab_pin.sym} 820 370 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 340 0 1 {name=l136 sig_type=std_logic lab=vss}
T {input pmos gate} 740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 560 0 0 {name=MP8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 820 530 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 560 0 0 {name=l138 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 820 590 0 1 {name=l139 sig_type=std_logic lab=ing}
C {lab_pin.sym} 820 560 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 640 0 0 {name=MN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 610 0 1 {name=l141 sig_type=std_logic lab=ing}
C {lab_pin.sym} 780 640 0 0 {name=l142 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 820 670 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 640 0 1 {name=l144 sig_type=std_logic lab=vss}
T {input nmos gate} 740 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNip l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 1320 -30 0 1 {name=l145 sig_type=std_logic lab=botp}
C {lab_pin.sym} 1280 0 0 0 {name=l146 sig_type=std_logic lab=ing}
C {lab_pin.sym} 1320 30 0 1 {name=l147 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1320 0 0 1 {name=l148 sig_type=std_logic lab=vss}
T {input tg, 9 k worst ss cold} 1360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=MPip l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 1320 170 0 1 {name=l149 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1280 200 0 0 {name=l150 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 1320 230 0 1 {name=l151 sig_type=std_logic lab=botp}
C {lab_pin.sym} 1320 200 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNin l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 1620 -30 0 1 {name=l153 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1580 0 0 0 {name=l154 sig_type=std_logic lab=ing}
C {lab_pin.sym} 1620 30 0 1 {name=l155 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1620 0 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPin l=0.13u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 1620 170 0 1 {name=l157 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1580 200 0 0 {name=l158 sig_type=std_logic lab=ingb}
C {lab_pin.sym} 1620 230 0 1 {name=l159 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1620 200 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=MNkp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1320 470 0 1 {name=l161 sig_type=std_logic lab=botp}
C {lab_pin.sym} 1280 500 0 0 {name=l162 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 1320 530 0 1 {name=l163 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 500 0 1 {name=l164 sig_type=std_logic lab=vss}
T {park tg, pmos carries 0.7 V} 1360 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=MPkp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1320 670 0 1 {name=l165 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 700 0 0 {name=l166 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 1320 730 0 1 {name=l167 sig_type=std_logic lab=botp}
C {lab_pin.sym} 1320 700 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MNkn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 470 0 1 {name=l169 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1580 500 0 0 {name=l170 sig_type=std_logic lab=pkg}
C {lab_pin.sym} 1620 530 0 1 {name=l171 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1620 500 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MPkn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 670 0 1 {name=l173 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 700 0 0 {name=l174 sig_type=std_logic lab=pkgb}
C {lab_pin.sym} 1620 730 0 1 {name=l175 sig_type=std_logic lab=botn}
C {lab_pin.sym} 1620 700 0 1 {name=l176 sig_type=std_logic lab=vdd}
