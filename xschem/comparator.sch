v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {differential-difference stage} -380 -520 0 0 0.3 0.3 {}
T {gain stage and output} 900 -520 0 0 0.3 0.3 {}
T {trim, signed, unary upper bits} -780 260 0 0 0.3 0.3 {}
T {trim pin decoder} -640 860 0 0 0.3 0.3 {}
T {minimum length, pmos twice the nmos, series pairs 1u} -640 1330 0 0 0.2 0.2 {}
C {ipin.sym} 60 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -60 -100 0 1 {name=p2 lab=inn}
C {ipin.sym} -380 -100 0 0 {name=p3 lab=refp}
C {ipin.sym} 380 -100 0 1 {name=p4 lab=refn}
C {ipin.sym} -560 950 0 0 {name=p5 lab=t4}
C {ipin.sym} -220 950 0 0 {name=p6 lab=t3}
C {ipin.sym} -560 1200 0 0 {name=p7 lab=t2}
C {ipin.sym} -220 1200 0 0 {name=p8 lab=t1}
C {ipin.sym} 140 1200 0 0 {name=p9 lab=t0}
C {opin.sym} 1280 -250 0 0 {name=p10 lab=out}
C {ipin.sym} -960 700 0 0 {name=p11 lab=ib}
C {iopin.sym} -200 -420 0 0 {name=p12 lab=vdd}
C {iopin.sym} -960 960 0 0 {name=p13 lab=vss}

N -200 -420 -140 -420 {lab=vdd}
N -140 -420 140 -420 {lab=vdd}
N 140 -420 960 -420 {lab=vdd}
N 960 -420 1100 -420 {lab=vdd}
N 1100 -420 1220 -420 {lab=vdd}

C {sg13g2_pr/sg13_lv_pmos.sym} -120 -320 0 1 {name=M5 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=2.72p ps=33.36u pd=16.68u}
C {lab_pin.sym} -140 -320 0 0 {name=l1 lab=vdd}
T {mirror diode, 16u/2u for headroom} -420 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -320 0 0 {name=M6 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=2.72p ps=33.36u pd=16.68u}
C {lab_pin.sym} 140 -320 0 1 {name=l2 lab=vdd}
T {mirror output, as M5} 180 -380 0 0 0.2 0.2 {}
N -140 -350 -140 -420 {lab=vdd}
N 140 -350 140 -420 {lab=vdd}
N -100 -320 100 -320 {lab=b}
N -100 -320 -100 -260 {lab=b}
N -100 -260 -140 -260 {lab=b}
N -140 -290 -140 -260 {lab=b}
N -140 -260 -140 -200 {lab=b}
N 140 -290 140 -200 {lab=a}

N -780 -200 -280 -200 {lab=b}
N -280 -200 -140 -200 {lab=b}
N 140 -200 280 -200 {lab=a}
N 280 -200 780 -200 {lab=a}
N 780 -200 880 -200 {lab=a}

C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=M3 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} -280 -100 0 1 {name=l3 lab=vss}
T {reference pair, as the residue pair} -560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -100 0 1 {name=M2 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} -140 -100 0 0 {name=l4 lab=vss}
T {residue pair, 20u/4u for 0.9 mV sigma at the residue} -120 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -100 0 0 {name=M1 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 140 -100 0 1 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 1 {name=M4 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=vss}
N -280 -130 -280 -200 {lab=b}
N -140 -130 -140 -200 {lab=b}
N 140 -130 140 -200 {lab=a}
N 280 -130 280 -200 {lab=a}
N -380 -100 -320 -100 {lab=refp}
N -100 -100 -60 -100 {lab=inn}
N 60 -100 100 -100 {lab=inp}
N 320 -100 380 -100 {lab=refn}

N -140 -70 -140 -20 {lab=tail_residue}
N 140 -70 140 -20 {lab=tail_residue}
N -140 -20 0 -20 {lab=tail_residue}
N 0 -20 140 -20 {lab=tail_residue}
N 0 -20 0 10 {lab=tail_residue}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 40 0 1 {name=MT1 l=4u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=7.48p ps=56.16u pd=51.48u}
C {lab_pin.sym} 40 40 0 1 {name=l7 lab=nbias}
C {lab_pin.sym} 0 40 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 0 70 0 0 {name=l9 lab=vss}
T {tail 4 uA, 22 diode fingers} 100 20 0 0 0.2 0.2 {}
N -280 -70 -280 120 {lab=tail_reference}
N 280 -70 280 120 {lab=tail_reference}
N -280 120 0 120 {lab=tail_reference}
N 0 120 280 120 {lab=tail_reference}
N 0 120 0 160 {lab=tail_reference}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 190 0 1 {name=MT2 l=4u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=7.48p ps=56.16u pd=51.48u}
C {lab_pin.sym} 40 190 0 1 {name=l10 lab=nbias}
C {lab_pin.sym} 0 190 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 0 220 0 0 {name=l12 lab=vss}
T {tail 4 uA, as MT1} 100 170 0 0 0.2 0.2 {}

N 880 -200 880 -320 {lab=a}
N 880 -320 920 -320 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -320 0 0 {name=MG1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 960 -320 0 1 {name=l13 lab=vdd}
T {gain stage 8u/1u, 0.9 mV systematic offset, 70 ns} 700 -470 0 0 0.2 0.2 {}
N 960 -350 960 -420 {lab=vdd}
N 960 -290 960 -200 {lab=gain}
N 960 -200 960 -130 {lab=gain}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -100 0 1 {name=MG2 l=4u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=7.48p ps=56.16u pd=51.48u}
C {lab_pin.sym} 1000 -100 0 1 {name=l14 lab=nbias}
C {lab_pin.sym} 960 -100 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 960 -70 0 0 {name=l16 lab=vss}
T {gain stage sink, 4 uA} 1040 -80 0 0 0.2 0.2 {}
N 960 -200 1020 -200 {lab=gain}
N 1020 -200 1020 -250 {lab=gain}
N 1020 -250 1060 -250 {lab=gain}

C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -300 0 0 {name=MO1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1100 -300 0 1 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -200 0 0 {name=MO1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1100 -200 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1100 -170 0 1 {name=l19 lab=vss}
N 1060 -300 1060 -250 {lab=gain}
N 1060 -250 1060 -200 {lab=gain}
N 1100 -330 1100 -420 {lab=vdd}
N 1100 -270 1100 -250 {lab=gain_b}
N 1100 -250 1100 -230 {lab=gain_b}
N 1100 -250 1180 -250 {lab=gain_b}
T {output inverters, minimum size} 1060 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MO2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -300 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MO2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -200 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1220 -170 0 1 {name=l22 lab=vss}
N 1180 -300 1180 -250 {lab=gain_b}
N 1180 -250 1180 -200 {lab=gain_b}
N 1220 -330 1220 -420 {lab=vdd}
N 1220 -270 1220 -250 {lab=out}
N 1220 -250 1220 -230 {lab=out}
N 1220 -250 1280 -250 {lab=out}

N -780 -200 -780 330 {lab=b}
N 780 -200 780 330 {lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 360 0 0 {name=MSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -820 360 0 0 {name=l23 lab=sign}
C {lab_pin.sym} -780 360 0 1 {name=l24 lab=vss}
T {sign high, trim into b, raises the threshold, 1u/0.13u} -1000 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 1 {name=MSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 360 0 1 {name=l25 lab=t4_b}
C {lab_pin.sym} 780 360 0 0 {name=l26 lab=vss}
T {sign low, trim into a, lowers it} 820 400 0 0 0.2 0.2 {}
N -780 390 -780 440 {lab=trim}
N 780 390 780 440 {lab=trim}
N -780 440 -700 440 {lab=trim}
N -700 440 -600 440 {lab=trim}
N -600 440 -500 440 {lab=trim}
N -500 440 -400 440 {lab=trim}
N -400 440 -300 440 {lab=trim}
N -300 440 -200 440 {lab=trim}
N -200 440 -100 440 {lab=trim}
N -100 440 0 440 {lab=trim}
N 0 440 100 440 {lab=trim}
N 100 440 200 440 {lab=trim}
N 200 440 300 440 {lab=trim}
N 300 440 400 440 {lab=trim}
N 400 440 500 440 {lab=trim}
N 500 440 600 440 {lab=trim}
N 600 440 700 440 {lab=trim}
N 700 440 780 440 {lab=trim}

N -960 700 -900 700 {lab=ib}
N -900 700 -740 700 {lab=ib}
N -740 700 -640 700 {lab=ib}
N -640 700 -540 700 {lab=ib}
N -540 700 -440 700 {lab=ib}
N -440 700 -340 700 {lab=ib}
N -340 700 -240 700 {lab=ib}
N -240 700 -140 700 {lab=ib}
N -140 700 -40 700 {lab=ib}
N -40 700 60 700 {lab=ib}
N 60 700 160 700 {lab=ib}
N 160 700 260 700 {lab=ib}
N 260 700 360 700 {lab=ib}
N 360 700 460 700 {lab=ib}
N 460 700 560 700 {lab=ib}
N 560 700 660 700 {lab=ib}
T {units 1u/20u, gates 27 mV above the diode, so that the unit current falls with the pair's gm} -700 740 0 0 0.2 0.2 {}
T {switches 0.5u/0.13u, minimum size} -700 410 0 0 0.2 0.2 {}
T {bit 0} -740 800 0 0 0.2 0.2 {}
T {bit 1} -640 800 0 0 0.2 0.2 {}
T {segment t3 or t2} -340 800 0 0 0.2 0.2 {}
T {segment t3} 60 800 0 0 0.2 0.2 {}
T {segment t3 and t2} 460 800 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -720 500 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -740 500 0 0 {name=l31 lab=en0}
C {lab_pin.sym} -700 500 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 620 0 0 {name=MU1 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -700 620 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -700 650 0 1 {name=l34 lab=vss}
N -700 440 -700 470 {lab=trim}
N -700 530 -700 590 {lab=unit1}
N -740 620 -740 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} -620 500 0 0 {name=MS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -640 500 0 0 {name=l35 lab=en1}
C {lab_pin.sym} -600 500 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 620 0 0 {name=MU2 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -600 620 0 1 {name=l37 lab=vss}
C {lab_pin.sym} -600 650 0 1 {name=l38 lab=vss}
N -600 440 -600 470 {lab=trim}
N -600 530 -600 590 {lab=unit2}
N -640 620 -640 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} -520 500 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -540 500 0 0 {name=l39 lab=en1}
C {lab_pin.sym} -500 500 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 620 0 0 {name=MU3 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -500 620 0 1 {name=l41 lab=vss}
C {lab_pin.sym} -500 650 0 1 {name=l42 lab=vss}
N -500 440 -500 470 {lab=trim}
N -500 530 -500 590 {lab=unit3}
N -540 620 -540 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} -420 500 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -440 500 0 0 {name=l43 lab=seg1}
C {lab_pin.sym} -400 500 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 620 0 0 {name=MU4 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -400 620 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -400 650 0 1 {name=l46 lab=vss}
N -400 440 -400 470 {lab=trim}
N -400 530 -400 590 {lab=unit4}
N -440 620 -440 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} -320 500 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -340 500 0 0 {name=l47 lab=seg1}
C {lab_pin.sym} -300 500 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 620 0 0 {name=MU5 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -300 620 0 1 {name=l49 lab=vss}
C {lab_pin.sym} -300 650 0 1 {name=l50 lab=vss}
N -300 440 -300 470 {lab=trim}
N -300 530 -300 590 {lab=unit5}
N -340 620 -340 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} -220 500 0 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -240 500 0 0 {name=l51 lab=seg1}
C {lab_pin.sym} -200 500 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 620 0 0 {name=MU6 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -200 620 0 1 {name=l53 lab=vss}
C {lab_pin.sym} -200 650 0 1 {name=l54 lab=vss}
N -200 440 -200 470 {lab=trim}
N -200 530 -200 590 {lab=unit6}
N -240 620 -240 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} -120 500 0 0 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -140 500 0 0 {name=l55 lab=seg1}
C {lab_pin.sym} -100 500 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 620 0 0 {name=MU7 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -100 620 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -100 650 0 1 {name=l58 lab=vss}
N -100 440 -100 470 {lab=trim}
N -100 530 -100 590 {lab=unit7}
N -140 620 -140 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 500 0 0 {name=MS8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -40 500 0 0 {name=l59 lab=seg2}
C {lab_pin.sym} 0 500 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 620 0 0 {name=MU8 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 0 620 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 0 650 0 1 {name=l62 lab=vss}
N 0 440 0 470 {lab=trim}
N 0 530 0 590 {lab=unit8}
N -40 620 -40 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} 80 500 0 0 {name=MS9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 60 500 0 0 {name=l63 lab=seg2}
C {lab_pin.sym} 100 500 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 620 0 0 {name=MU9 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 100 620 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 100 650 0 1 {name=l66 lab=vss}
N 100 440 100 470 {lab=trim}
N 100 530 100 590 {lab=unit9}
N 60 620 60 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} 180 500 0 0 {name=MS10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 160 500 0 0 {name=l67 lab=seg2}
C {lab_pin.sym} 200 500 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 620 0 0 {name=MU10 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 200 620 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 200 650 0 1 {name=l70 lab=vss}
N 200 440 200 470 {lab=trim}
N 200 530 200 590 {lab=unit10}
N 160 620 160 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} 280 500 0 0 {name=MS11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 260 500 0 0 {name=l71 lab=seg2}
C {lab_pin.sym} 300 500 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 620 0 0 {name=MU11 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 300 620 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 300 650 0 1 {name=l74 lab=vss}
N 300 440 300 470 {lab=trim}
N 300 530 300 590 {lab=unit11}
N 260 620 260 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} 380 500 0 0 {name=MS12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 360 500 0 0 {name=l75 lab=seg3}
C {lab_pin.sym} 400 500 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 620 0 0 {name=MU12 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 400 620 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 400 650 0 1 {name=l78 lab=vss}
N 400 440 400 470 {lab=trim}
N 400 530 400 590 {lab=unit12}
N 360 620 360 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} 480 500 0 0 {name=MS13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 460 500 0 0 {name=l79 lab=seg3}
C {lab_pin.sym} 500 500 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 620 0 0 {name=MU13 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 500 620 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 500 650 0 1 {name=l82 lab=vss}
N 500 440 500 470 {lab=trim}
N 500 530 500 590 {lab=unit13}
N 460 620 460 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} 580 500 0 0 {name=MS14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 560 500 0 0 {name=l83 lab=seg3}
C {lab_pin.sym} 600 500 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 620 0 0 {name=MU14 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 600 620 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 600 650 0 1 {name=l86 lab=vss}
N 600 440 600 470 {lab=trim}
N 600 530 600 590 {lab=unit14}
N 560 620 560 700 {lab=ib}

C {sg13g2_pr/sg13_lv_nmos.sym} 680 500 0 0 {name=MS15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 660 500 0 0 {name=l87 lab=seg3}
C {lab_pin.sym} 700 500 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 620 0 0 {name=MU15 l=20u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 700 620 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 700 650 0 1 {name=l90 lab=vss}
N 700 440 700 470 {lab=trim}
N 700 530 700 590 {lab=unit15}
N 660 620 660 700 {lab=ib}

N -900 700 -900 760 {lab=ib}
C {sg13g2_pr/rppd.sym} -900 790 0 0 {name=R1 w=0.5u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
T {27 mV at 2 uA} -1040 780 0 0 0.2 0.2 {}
N -900 820 -900 860 {lab=nbias}
N -900 860 -860 860 {lab=nbias}
N -860 860 -860 890 {lab=nbias}
C {lab_pin.sym} -860 860 0 1 {name=l91 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 890 0 1 {name=MB l=4u w=22u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=28.08u pd=28.08u}
C {lab_pin.sym} -900 890 0 0 {name=l92 lab=vss}
T {ib diode, 11 fingers 2u/4u} -1100 920 0 0 0.2 0.2 {}
N -900 920 -900 960 {lab=vss}
N -960 960 -900 960 {lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 900 0 0 {name=MD1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -480 900 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} -480 870 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1000 0 0 {name=MD1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -480 1000 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -480 1030 0 1 {name=l104 lab=vss}
N -520 900 -520 950 {lab=t4}
N -520 950 -520 1000 {lab=t4}
N -560 950 -520 950 {lab=t4}
N -480 930 -480 950 {lab=t4_b}
N -480 950 -480 970 {lab=t4_b}
N -480 950 -440 950 {lab=t4_b}
C {lab_pin.sym} -440 950 0 1 {name=l105 lab=t4_b}
T {sign} -540 850 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -380 900 0 0 {name=MD2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -360 900 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} -360 870 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 1000 0 0 {name=MD2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -360 1000 0 1 {name=l108 lab=vss}
C {lab_pin.sym} -360 1030 0 1 {name=l109 lab=vss}
N -400 900 -400 950 {lab=t4_b}
N -400 950 -400 1000 {lab=t4_b}
N -440 950 -400 950 {lab=t4_b}
N -360 930 -360 950 {lab=sign}
N -360 950 -360 970 {lab=sign}
N -360 950 -320 950 {lab=sign}
C {lab_pin.sym} -320 950 0 1 {name=l110 lab=sign}

C {sg13g2_pr/sg13_lv_pmos.sym} -160 900 0 0 {name=MD3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -140 900 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} -140 870 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 1000 0 0 {name=MD3n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -140 1000 0 1 {name=l113 lab=vss}
C {lab_pin.sym} -140 1030 0 1 {name=l114 lab=vss}
N -180 900 -180 950 {lab=t3}
N -180 950 -180 1000 {lab=t3}
N -220 950 -180 950 {lab=t3}
N -140 930 -140 950 {lab=t3_b}
N -140 950 -140 970 {lab=t3_b}
N -140 950 -100 950 {lab=t3_b}
C {lab_pin.sym} -100 950 0 1 {name=l115 lab=t3_b}
T {segment t3} -200 850 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -40 900 0 0 {name=MD9p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 900 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} -20 870 0 1 {name=l117 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 1000 0 0 {name=MD9n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -20 1000 0 1 {name=l118 lab=vss}
C {lab_pin.sym} -20 1030 0 1 {name=l119 lab=vss}
N -60 900 -60 950 {lab=t3_b}
N -60 950 -60 1000 {lab=t3_b}
N -100 950 -60 950 {lab=t3_b}
N -20 930 -20 950 {lab=seg2}
N -20 950 -20 970 {lab=seg2}
N -20 950 20 950 {lab=seg2}
C {lab_pin.sym} 20 950 0 1 {name=l120 lab=seg2}

C {sg13g2_pr/sg13_lv_pmos.sym} -500 1150 0 0 {name=MD4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -480 1150 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -480 1120 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1250 0 0 {name=MD4n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -480 1250 0 1 {name=l123 lab=vss}
C {lab_pin.sym} -480 1280 0 1 {name=l124 lab=vss}
N -520 1150 -520 1200 {lab=t2}
N -520 1200 -520 1250 {lab=t2}
N -560 1200 -520 1200 {lab=t2}
N -480 1180 -480 1200 {lab=t2_b}
N -480 1200 -480 1220 {lab=t2_b}
N -480 1200 -440 1200 {lab=t2_b}
C {lab_pin.sym} -440 1200 0 1 {name=l125 lab=t2_b}

C {sg13g2_pr/sg13_lv_pmos.sym} -160 1150 0 0 {name=MD5p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -140 1150 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} -140 1120 0 1 {name=l127 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 1250 0 0 {name=MD5n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -140 1250 0 1 {name=l128 lab=vss}
C {lab_pin.sym} -140 1280 0 1 {name=l129 lab=vss}
N -180 1150 -180 1200 {lab=t1}
N -180 1200 -180 1250 {lab=t1}
N -220 1200 -180 1200 {lab=t1}
N -140 1180 -140 1200 {lab=t1_b}
N -140 1200 -140 1220 {lab=t1_b}
N -140 1200 -100 1200 {lab=t1_b}
T {bit 1} -200 1100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -40 1150 0 0 {name=MD7p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -20 1150 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} -20 1120 0 1 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 1250 0 0 {name=MD7n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -20 1250 0 1 {name=l132 lab=vss}
C {lab_pin.sym} -20 1280 0 1 {name=l133 lab=vss}
N -60 1150 -60 1200 {lab=t1_b}
N -60 1200 -60 1250 {lab=t1_b}
N -100 1200 -60 1200 {lab=t1_b}
N -20 1180 -20 1200 {lab=en1}
N -20 1200 -20 1220 {lab=en1}
N -20 1200 20 1200 {lab=en1}
C {lab_pin.sym} 20 1200 0 1 {name=l134 lab=en1}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 1150 0 0 {name=MD6p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 1150 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 220 1120 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1250 0 0 {name=MD6n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 1250 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 220 1280 0 1 {name=l138 lab=vss}
N 180 1150 180 1200 {lab=t0}
N 180 1200 180 1250 {lab=t0}
N 140 1200 180 1200 {lab=t0}
N 220 1180 220 1200 {lab=t0_b}
N 220 1200 220 1220 {lab=t0_b}
N 220 1200 260 1200 {lab=t0_b}
T {bit 0} 160 1100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 320 1150 0 0 {name=MD8p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 340 1150 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 340 1120 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1250 0 0 {name=MD8n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 340 1250 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 340 1280 0 1 {name=l142 lab=vss}
N 300 1150 300 1200 {lab=t0_b}
N 300 1200 300 1250 {lab=t0_b}
N 260 1200 300 1200 {lab=t0_b}
N 340 1180 340 1200 {lab=en0}
N 340 1200 340 1220 {lab=en0}
N 340 1200 380 1200 {lab=en0}
C {lab_pin.sym} 380 1200 0 1 {name=l143 lab=en0}

T {segment t3 or t2} 480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MD10p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 480 900 0 0 {name=l144 lab=t3_b}
C {lab_pin.sym} 520 900 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 520 870 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 900 0 0 {name=MD11p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 560 900 0 0 {name=l147 lab=t2_b}
C {lab_pin.sym} 600 900 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 600 870 0 1 {name=l149 lab=vdd}
N 520 930 520 960 {lab=seg1}
N 600 930 600 960 {lab=seg1}
N 520 960 600 960 {lab=seg1}
N 520 960 520 990 {lab=seg1}
N 600 960 660 960 {lab=seg1}
C {lab_pin.sym} 660 960 0 1 {name=l150 lab=seg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1020 0 0 {name=MD10n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 480 1020 0 0 {name=l151 lab=t3_b}
C {lab_pin.sym} 520 1020 0 1 {name=l152 lab=vss}
N 520 1050 520 1080 {lab=nand_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1110 0 0 {name=MD11n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 480 1110 0 0 {name=l153 lab=t2_b}
C {lab_pin.sym} 520 1110 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 520 1140 0 1 {name=l155 lab=vss}

T {segment t3 and t2} 740 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 900 0 0 {name=MD12p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 740 900 0 0 {name=l156 lab=t3_b}
C {lab_pin.sym} 780 900 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 780 870 0 1 {name=l158 lab=vdd}
N 780 930 780 960 {lab=nor_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 990 0 0 {name=MD13p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 740 990 0 0 {name=l159 lab=t2_b}
C {lab_pin.sym} 780 990 0 1 {name=l160 lab=vdd}
N 780 1020 780 1050 {lab=seg3}
N 780 1050 860 1050 {lab=seg3}
N 860 1050 920 1050 {lab=seg3}
C {lab_pin.sym} 920 1050 0 1 {name=l161 lab=seg3}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1080 0 0 {name=MD12n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 740 1080 0 0 {name=l162 lab=t3_b}
C {lab_pin.sym} 780 1080 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 780 1110 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1080 0 0 {name=MD13n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 1080 0 0 {name=l165 lab=t2_b}
C {lab_pin.sym} 860 1080 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 860 1110 0 1 {name=l167 lab=vss}

C {lab_pin.sym} -780 -200 0 0 {name=l201 lab=b}
C {lab_pin.sym} 880 -200 0 1 {name=l202 lab=a}
C {lab_pin.sym} 0 -20 0 1 {name=l203 lab=tail_residue}
C {lab_pin.sym} 0 120 0 1 {name=l204 lab=tail_reference}
C {lab_pin.sym} 1020 -200 0 1 {name=l205 lab=gain}
C {lab_pin.sym} 1180 -250 0 0 {name=l206 lab=gain_b}
C {lab_pin.sym} -780 440 0 0 {name=l207 lab=trim}
C {lab_pin.sym} -100 1200 0 1 {name=l208 lab=t1_b}
C {lab_pin.sym} 260 1200 0 1 {name=l209 lab=t0_b}
C {lab_pin.sym} 520 1080 0 0 {name=l210 lab=nand_mid}
C {lab_pin.sym} 780 960 0 0 {name=l211 lab=nor_mid}
