v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage} -120 -620 0 0 0.4 0.4 {}
T {miller and reset miller, side p} -720 -160 0 0 0.3 0.3 {}
T {miller and reset miller, side n} 420 -160 0 0 0.3 0.3 {}
T {cmfb, replica pairs} 880 -660 0 0 0.4 0.4 {}
T {rst driver} -900 640 0 0 0.3 0.3 {}
T {The tracking transmission gates short the reset miller
so that its free plate never floats.} -660 200 0 0 0.2 0.2 {}
C {ipin.sym} -1100 300 0 0 {name=p1 lab=inp}
C {ipin.sym} -1100 380 0 0 {name=p2 lab=inn}
C {opin.sym} 1600 -560 0 0 {name=p3 lab=outp}
C {opin.sym} 1600 700 0 0 {name=p4 lab=outn}
C {ipin.sym} -1100 600 0 0 {name=p5 lab=vcm}
C {ipin.sym} -1100 440 0 0 {name=p6 lab=ib}
C {ipin.sym} -1100 750 0 0 {name=p7 lab=rst}
C {iopin.sym} -1100 -640 0 0 {name=p8 lab=vdd}
C {iopin.sym} -1100 -600 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 500 0 0 {name=MB l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=5.36u pd=5.36u}
T {bias diode, 2 units of 1u/2u at 2 uA;
every sink below is a multiple of this unit} -1060 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -880 530 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -880 500 0 1 {name=l2 lab=vss}
N -1100 440 -940 440 {}
N -940 440 -880 440 {}
N -880 440 -880 470 {}
N -920 500 -940 500 {}
N -940 440 -940 500 {}
N -940 500 -940 540 {}
N -940 540 -640 540 {}
N -640 540 -40 540 {}
N -40 540 640 540 {}
N 640 540 920 540 {}
N 920 540 1320 540 {}
C {lab_wire.sym} -800 540 0 0 {name=l3 lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -400 0 1 {name=ML1 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -400 0 0 {name=ML2 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {loads 8u/2u at 3 uA, same as the
cmfb diodes, which set their current} -160 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 -430 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -80 -400 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 80 -430 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 80 -400 0 1 {name=l7 lab=vdd}
N -40 -400 0 -400 {}
N 0 -400 40 -400 {}
N 0 -400 0 -480 {}
N 0 -480 860 -480 {}
C {lab_wire.sym} 200 -480 0 0 {name=l8 lab=cmfb}
N 860 -480 1340 -480 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=M1 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.36u pd=25.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 1 {name=M2 l=0.5u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=4.08p ps=25.36u pd=25.36u}
T {input pair 12u/0.5u, 3 uA each:
weak inversion for gm at low current} -130 170 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 300 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 80 300 0 0 {name=l10 lab=vss}
N -1100 300 -120 300 {}
N -1100 380 140 380 {}
N 140 380 140 300 {}
N 140 300 120 300 {}
N -80 -370 -80 -300 {}
N -80 -300 -80 270 {}
N 80 -370 80 -300 {}
N 80 -300 80 270 {}
C {lab_wire.sym} -80 0 0 0 {name=l11 lab=o1n}
C {lab_wire.sym} 80 0 0 1 {name=l12 lab=o1p}
N -80 330 0 330 {}
N 0 330 80 330 {}
N 0 330 0 430 {}
C {lab_wire.sym} 0 410 0 1 {name=l13 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 460 0 0 {name=MT l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=16.08u pd=16.08u}
T {tail, 6 units, 6 uA} 60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 490 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 0 460 0 1 {name=l15 lab=vss}
N -40 460 -40 540 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -660 -400 0 1 {name=M3 l=0.35u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
T {second stage 24u/0.35u, 20 uA;
short for a high p2, 6 um fingers} -620 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 -430 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} -680 -400 0 0 {name=l17 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 460 0 1 {name=M5 l=2u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=48.24u pd=48.24u}
T {sink, 18 units, 20 uA; 2 um long,
since its drain sits at 0.7 V} -620 420 0 0 0.2 0.2 {}
C {lab_pin.sym} -680 490 0 0 {name=l18 lab=vss}
C {lab_pin.sym} -680 460 0 0 {name=l19 lab=vss}
N -640 460 -640 540 {}
N -80 -300 -160 -300 {}
N -160 -300 -640 -300 {}
N -640 -300 -640 -400 {}
N -160 -300 -160 -200 {}
N -160 -200 -160 -80 {}
N -680 -370 -680 -240 {}
N -680 -240 -680 -200 {}
N -680 -200 -680 -80 {}
N -680 -80 -680 430 {}
C {lab_wire.sym} -680 100 0 0 {name=l20 lab=outp}
C {sg13g2_pr/cap_cmim.sym} -420 -200 1 0 {name=C1 model=cap_cmim w=24.49u l=24.49u m=1 spiceprefix=X}
T {miller 900 fF, sets GBW while tracking} -520 -260 0 0 0.2 0.2 {}
N -680 -200 -450 -200 {}
N -390 -200 -160 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -100 3 1 {name=MS1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 60 1 1 {name=MS2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
T {reset miller switch on the output
side (0.7 V), where the pmos conducts} -660 140 0 0 0.2 0.2 {}
C {lab_pin.sym} -560 -120 1 0 {name=l21 lab=rsti}
C {lab_pin.sym} -560 80 3 0 {name=l22 lab=rstb}
C {lab_pin.sym} -560 -80 3 0 {name=l23 lab=vss}
C {lab_pin.sym} -560 40 1 0 {name=l24 lab=vdd}
N -680 -80 -590 -80 {}
N -590 -80 -590 40 {}
N -530 -80 -530 40 {}
N -530 -80 -370 -80 {}
C {lab_wire.sym} -450 -80 0 0 {name=l25 lab=xp}
C {sg13g2_pr/cap_cmim.sym} -340 -80 1 0 {name=C3 model=cap_cmim w=48.99u l=48.99u m=1 spiceprefix=X}
T {reset miller 3.6 pF, crossover
about 3 MHz in reset} -300 10 0 0 0.2 0.2 {}
N -310 -80 -160 -80 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 60 1 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -340 220 3 0 {name=MS6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {minimum size, carries no current} -290 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -340 40 1 0 {name=l26 lab=rstb}
C {lab_pin.sym} -340 240 3 0 {name=l27 lab=rsti}
C {lab_pin.sym} -340 80 3 0 {name=l28 lab=vss}
C {lab_pin.sym} -340 200 1 0 {name=l29 lab=vdd}
N -370 -80 -370 80 {}
N -370 80 -370 200 {}
N -310 -80 -310 80 {}
N -310 80 -310 200 {}
N -680 -240 -760 -240 {}
N -760 -240 -760 -560 {}
N -760 -560 1440 -560 {}
N 1440 -560 1600 -560 {}
N 1440 -560 1440 100 {}
N 1440 100 1380 100 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -400 0 0 {name=M4 l=0.35u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=50.72u pd=50.72u}
T {second stage, as M3} 700 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -430 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 680 -400 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 460 0 0 {name=M6 l=2u w=18u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.12p ad=6.12p ps=48.24u pd=48.24u}
T {sink, as M5} 700 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 490 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 680 460 0 1 {name=l33 lab=vss}
N 640 460 640 540 {}
N 80 -300 160 -300 {}
N 160 -300 640 -300 {}
N 640 -300 640 -400 {}
N 160 -300 160 -200 {}
N 160 -200 160 -80 {}
N 680 -370 680 -200 {}
N 680 -200 680 -80 {}
N 680 -80 680 100 {}
N 680 100 680 380 {}
N 680 380 680 430 {}
C {lab_wire.sym} 680 240 0 1 {name=l34 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 420 -200 3 0 {name=C2 model=cap_cmim w=24.49u l=24.49u m=1 spiceprefix=X}
T {miller, as C1} 360 -260 0 0 0.2 0.2 {}
N 160 -200 390 -200 {}
N 450 -200 680 -200 {}
C {sg13g2_pr/cap_cmim.sym} 340 -80 3 0 {name=C4 model=cap_cmim w=48.99u l=48.99u m=1 spiceprefix=X}
T {reset miller, as C3} 200 10 0 0 0.2 0.2 {}
N 160 -80 310 -80 {}
N 370 -80 530 -80 {}
C {lab_wire.sym} 450 -80 0 1 {name=l35 lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -100 1 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 60 3 0 {name=MS4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=17.36u pd=17.36u}
T {switches, as MS1 and MS2} 700 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -120 1 0 {name=l36 lab=rsti}
C {lab_pin.sym} 560 80 3 0 {name=l37 lab=rstb}
C {lab_pin.sym} 560 -80 3 0 {name=l38 lab=vss}
C {lab_pin.sym} 560 40 1 0 {name=l39 lab=vdd}
N 590 -80 680 -80 {}
N 590 -80 590 40 {}
N 530 -80 530 40 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 3 1 {name=MS7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 220 1 1 {name=MS8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {as MS5 and MS6} 200 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 340 40 1 0 {name=l40 lab=rstb}
C {lab_pin.sym} 340 240 3 0 {name=l41 lab=rsti}
C {lab_pin.sym} 340 80 3 0 {name=l42 lab=vss}
C {lab_pin.sym} 340 200 1 0 {name=l43 lab=vdd}
N 310 -80 310 80 {}
N 310 80 310 200 {}
N 370 -80 370 80 {}
N 370 80 370 200 {}
N 680 100 860 100 {}
N 680 380 760 380 {}
N 760 380 760 700 {}
N 760 700 1600 700 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -400 0 0 {name=MC7 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {cmfb diode 8u/2u, 3 uA,
mirrors into the loads} 740 -640 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -430 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 900 -400 0 1 {name=l45 lab=vdd}
N 860 -480 860 -400 {}
N 860 -400 860 -340 {}
N 860 -340 900 -340 {}
N 900 -370 900 -340 {}
N 900 -340 900 70 {}
N 1340 -480 1340 70 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MC8 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
T {reference diode, 3 uA} 1060 -520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -430 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1120 -400 0 1 {name=l47 lab=vdd}
N 1080 -400 1080 -340 {}
N 1080 -340 1120 -340 {}
N 1120 -370 1120 -340 {}
N 1120 -340 1120 0 {}
N 1020 0 1120 0 {}
N 1120 0 1220 0 {}
N 1020 0 1020 70 {}
N 1220 0 1220 70 {}
C {lab_wire.sym} 1120 -200 0 1 {name=l48 lab=cmref}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=MC5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 1 {name=MC6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MC4 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 1 {name=MC3 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {replica pairs 4u/2u, in saturation
at slow_hot; each output against vcm} 1000 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 100 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1340 100 0 0 {name=l52 lab=vss}
N 1060 100 1120 100 {}
N 1120 100 1180 100 {}
N 1120 100 1120 600 {}
N -1100 600 1120 600 {}
N 900 130 960 130 {}
N 960 130 1020 130 {}
N 960 130 960 430 {}
C {lab_wire.sym} 960 300 0 1 {name=l53 lab=ctb}
N 1220 130 1280 130 {}
N 1280 130 1340 130 {}
N 1280 130 1280 430 {}
C {lab_wire.sym} 1280 300 0 1 {name=l54 lab=cta}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 460 0 0 {name=MC2 l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=8.04u pd=8.04u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 460 0 1 {name=MC1 l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=8.04u pd=8.04u}
T {cmfb tails, 3 units, 3 uA} 1040 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 490 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 960 460 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1280 490 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1280 460 0 0 {name=l58 lab=vss}
N 920 460 920 540 {}
N 1320 460 1320 540 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -840 700 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -840 800 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 700 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 800 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {minimum inverters; the switch gates
are a small load} -900 860 0 0 0.2 0.2 {}
C {lab_pin.sym} -820 670 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} -820 700 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -820 830 0 1 {name=l61 lab=vss}
C {lab_pin.sym} -820 800 0 1 {name=l62 lab=vss}
C {lab_pin.sym} -700 670 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} -700 700 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} -700 830 0 1 {name=l65 lab=vss}
C {lab_pin.sym} -700 800 0 1 {name=l66 lab=vss}
N -1100 750 -860 750 {}
N -860 700 -860 750 {}
N -860 750 -860 800 {}
N -820 730 -820 750 {}
N -820 750 -820 770 {}
N -820 750 -780 750 {}
N -780 750 -740 750 {}
C {lab_wire.sym} -780 750 0 0 {name=l67 lab=rstb}
N -740 700 -740 750 {}
N -740 750 -740 800 {}
N -700 730 -700 750 {}
N -700 750 -700 770 {}
N -700 750 -620 750 {}
C {lab_pin.sym} -620 750 0 1 {name=l68 lab=rsti}
