v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 -960 0 0 {name=p3 lab=tap0}
C {iopin.sym} -400 -940 0 0 {name=p4 lab=tap1}
C {iopin.sym} -400 -920 0 0 {name=p5 lab=tap2}
C {iopin.sym} -400 -900 0 0 {name=p6 lab=tap3}
C {iopin.sym} -400 -880 0 0 {name=p7 lab=tap4}
C {iopin.sym} -400 -860 0 0 {name=p8 lab=tap5}
C {iopin.sym} -400 -840 0 0 {name=p9 lab=tap6}
C {iopin.sym} -400 -820 0 0 {name=p10 lab=tap7}
C {iopin.sym} -400 -800 0 0 {name=p11 lab=tap8}
C {iopin.sym} -400 -780 0 0 {name=p12 lab=tap9}
C {iopin.sym} -400 -760 0 0 {name=p13 lab=tap10}
C {iopin.sym} -400 -740 0 0 {name=p14 lab=tap11}
C {iopin.sym} -400 -720 0 0 {name=p15 lab=tap12}
C {iopin.sym} -400 -700 0 0 {name=p16 lab=tap13}
C {iopin.sym} -400 -680 0 0 {name=p17 lab=tap14}
C {iopin.sym} -400 -660 0 0 {name=p18 lab=tap15}
C {iopin.sym} -400 -640 0 0 {name=p19 lab=tap16}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R0 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vrefn}
T {4 kOhm, 15 sq} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 1 {name=l3 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 0 -70 0 1 {name=l4 sig_type=std_logic lab=tap1}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R2 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l5 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 0 -170 0 1 {name=l6 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R3 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l7 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 0 -270 0 1 {name=l8 sig_type=std_logic lab=tap3}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R4 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l9 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 0 -370 0 1 {name=l10 sig_type=std_logic lab=tap4}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R5 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 1 {name=l11 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 0 -470 0 1 {name=l12 sig_type=std_logic lab=tap5}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R6 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -630 0 1 {name=l13 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 0 -570 0 1 {name=l14 sig_type=std_logic lab=tap6}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R7 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 1 {name=l15 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 0 -670 0 1 {name=l16 sig_type=std_logic lab=tap7}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R8 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -830 0 1 {name=l17 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 0 -770 0 1 {name=l18 sig_type=std_logic lab=tap8}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=R9 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -930 0 1 {name=l19 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 0 -870 0 1 {name=l20 sig_type=std_logic lab=tap9}
C {sg13g2_pr/rppd.sym} 0 -1000 0 0 {name=R10 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1030 0 1 {name=l21 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 0 -970 0 1 {name=l22 sig_type=std_logic lab=tap10}
C {sg13g2_pr/rppd.sym} 0 -1100 0 0 {name=R11 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1130 0 1 {name=l23 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 0 -1070 0 1 {name=l24 sig_type=std_logic lab=tap11}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=R12 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1230 0 1 {name=l25 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 0 -1170 0 1 {name=l26 sig_type=std_logic lab=tap12}
C {sg13g2_pr/rppd.sym} 0 -1300 0 0 {name=R13 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1330 0 1 {name=l27 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 0 -1270 0 1 {name=l28 sig_type=std_logic lab=tap13}
C {sg13g2_pr/rppd.sym} 0 -1400 0 0 {name=R14 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1430 0 1 {name=l29 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 0 -1370 0 1 {name=l30 sig_type=std_logic lab=tap14}
C {sg13g2_pr/rppd.sym} 0 -1500 0 0 {name=R15 w=1u l=15.2u model=rppd body=vrefn spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -1530 0 1 {name=l31 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 0 -1470 0 1 {name=l32 sig_type=std_logic lab=tap15}
T {tap0 and tap16 are the string ends, tied to vrefn and vrefp by the parent (a cell cannot join two pins without a device)} -400 100 0 0 0.2 0.2 {}
T {body on vrefn, the cell has no vss pin and the model has no depletion term} -400 140 0 0 0.2 0.2 {}
