v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {side p} -700 -340 0 0 0.4 0.4 {}
T {side n} -700 320 0 0 0.4 0.4 {}
T {rst driver} -700 560 0 0 0.3 0.3 {}
T {Each side is a T-switch: outer gate, middle node held at vcm while open, inner gate.
The OTA holds the summing nodes apart by its offset, so the sides' leakage differs by each
node's leakage conductance times that offset. The inner gate is kept narrow for that reason,
and there are no injection dummies: the gate current of an on dummy had twice the
conductance of the switch it balanced. Bodies sit on the rails; a body on the middle node
doubles the conductance.} -700 -560 0 0 0.2 0.2 {}
C {iopin.sym} -640 -200 0 1 {name=p1 lab=outp}
C {iopin.sym} -640 200 0 1 {name=p2 lab=outn}
C {iopin.sym} 160 -200 0 0 {name=p3 lab=sump}
C {iopin.sym} 160 200 0 0 {name=p4 lab=sumn}
C {ipin.sym} -640 0 0 0 {name=p5 lab=vcm}
C {ipin.sym} -640 440 0 0 {name=p6 lab=rst}
C {iopin.sym} -640 -440 0 1 {name=p7 lab=vdd}
C {iopin.sym} -640 -400 0 1 {name=p8 lab=vss}
N -640 -200 -470 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 -260 1 0 {name=MOPP l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=12.16p ps=78.68u pd=70.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -140 3 0 {name=MOPN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
T {outer gate, 4u fingers, wide
for 1.6 kOhm in all at slow_cold,
where the nmos is nearly off} -540 -380 0 0 0.2 0.2 {}
N -470 -240 -470 -200 {}
N -470 -200 -470 -160 {}
N -410 -240 -410 -200 {}
N -410 -200 -410 -160 {}
N -440 -240 -440 -220 {}
C {lab_pin.sym} -440 -220 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -440 -160 -440 -180 {}
C {lab_pin.sym} -440 -180 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 -280 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -440 -120 0 0 {name=l4 sig_type=std_logic lab=rsti}
N -410 -200 -240 -200 {}
N -240 -200 -70 -200 {}
C {lab_wire.sym} -330 -200 0 0 {name=l5 sig_type=std_logic lab=midp}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 -260 3 1 {name=MSPP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 -140 1 1 {name=MSPN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
T {inner gate, shared drain on the
summing node; the off pmos leaks
18 pA/um at fast_hot by gate-induced
drain leakage, so 10u only} -140 -380 0 0 0.2 0.2 {}
N -70 -240 -70 -200 {}
N -70 -200 -70 -160 {}
N -10 -240 -10 -200 {}
N -10 -200 -10 -160 {}
N -40 -240 -40 -220 {}
C {lab_pin.sym} -40 -220 0 0 {name=l6 sig_type=std_logic lab=vdd}
N -40 -160 -40 -180 {}
C {lab_pin.sym} -40 -180 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -280 0 0 {name=l8 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -40 -120 0 0 {name=l9 sig_type=std_logic lab=rsti}
N -10 -200 160 -200 {}
N -240 -200 -240 -90 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -60 0 0 {name=MKPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -60 0 1 {name=MKPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {middle clamp, minimum;
takes the outer gate's
leakage while open} -620 -80 0 0 0.2 0.2 {}
N -280 -90 -240 -90 {}
N -240 -90 -200 -90 {}
N -280 -30 -240 -30 {}
N -240 -30 -200 -30 {}
N -240 -30 -240 0 {}
C {lab_pin.sym} -280 -60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -60 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -60 0 0 {name=l12 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -160 -60 0 1 {name=l13 sig_type=std_logic lab=rsti}
N -640 0 -240 0 {}
N -240 0 -240 30 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 60 0 0 {name=MKNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 60 0 1 {name=MKNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -280 30 -240 30 {}
N -240 30 -200 30 {}
N -280 90 -240 90 {}
N -240 90 -200 90 {}
N -240 90 -240 200 {}
C {lab_pin.sym} -280 60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 60 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 60 0 0 {name=l16 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -160 60 0 1 {name=l17 sig_type=std_logic lab=rsti}
N -640 200 -470 200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 140 3 1 {name=MONN l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 260 1 1 {name=MONP l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.36p ad=12.16p ps=78.68u pd=70.08u}
N -470 160 -470 200 {}
N -470 200 -470 240 {}
N -410 160 -410 200 {}
N -410 200 -410 240 {}
N -440 160 -440 180 {}
C {lab_pin.sym} -440 180 0 0 {name=l18 sig_type=std_logic lab=vss}
N -440 240 -440 220 {}
C {lab_pin.sym} -440 220 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -440 120 0 0 {name=l20 sig_type=std_logic lab=rsti}
C {lab_pin.sym} -440 280 0 0 {name=l21 sig_type=std_logic lab=rstb}
N -410 200 -240 200 {}
N -240 200 -70 200 {}
C {lab_wire.sym} -330 200 0 0 {name=l22 sig_type=std_logic lab=midn}
C {sg13g2_pr/sg13_lv_nmos.sym} -40 140 1 0 {name=MSNN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} -40 260 3 0 {name=MSNP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
N -70 160 -70 200 {}
N -70 200 -70 240 {}
N -10 160 -10 200 {}
N -10 200 -10 240 {}
N -40 160 -40 180 {}
C {lab_pin.sym} -40 180 0 0 {name=l23 sig_type=std_logic lab=vss}
N -40 240 -40 220 {}
C {lab_pin.sym} -40 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 120 0 0 {name=l25 sig_type=std_logic lab=rsti}
C {lab_pin.sym} -40 280 0 0 {name=l26 sig_type=std_logic lab=rstb}
N -10 200 160 200 {}
N -640 440 -480 440 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 400 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 480 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N -460 400 -480 400 {}
N -480 400 -480 440 {}
N -480 440 -480 480 {}
N -480 480 -460 480 {}
N -420 430 -420 440 {}
N -420 440 -420 450 {}
C {lab_pin.sym} -420 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 400 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 510 0 1 {name=l30 sig_type=std_logic lab=vss}
N -420 440 -280 440 {}
C {lab_wire.sym} -340 440 0 0 {name=l31 sig_type=std_logic lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 400 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 480 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {minimum inverters, rstb
first, so each pmos opens
before its nmos} -140 380 0 0 0.2 0.2 {}
N -260 400 -280 400 {}
N -280 400 -280 440 {}
N -280 440 -280 480 {}
N -280 480 -260 480 {}
N -220 430 -220 440 {}
N -220 440 -220 450 {}
C {lab_pin.sym} -220 370 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 400 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 480 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 510 0 1 {name=l35 sig_type=std_logic lab=vss}
N -220 440 -160 440 {}
C {lab_pin.sym} -160 440 0 1 {name=l36 sig_type=std_logic lab=rsti}
