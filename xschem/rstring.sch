v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vrefp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vrefn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=tap0}
C {iopin.sym} -400 120 0 0 {name=p4 lab=tap1}
C {iopin.sym} -400 160 0 0 {name=p5 lab=tap2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=tap3}
C {iopin.sym} -400 240 0 0 {name=p7 lab=tap4}
C {iopin.sym} -400 280 0 0 {name=p8 lab=tap5}
C {iopin.sym} -400 320 0 0 {name=p9 lab=tap6}
C {iopin.sym} -400 360 0 0 {name=p10 lab=tap7}
C {iopin.sym} -400 400 0 0 {name=p11 lab=tap8}
C {iopin.sym} -400 440 0 0 {name=p12 lab=tap9}
C {iopin.sym} -400 480 0 0 {name=p13 lab=tap10}
C {iopin.sym} -400 520 0 0 {name=p14 lab=tap11}
C {iopin.sym} -400 560 0 0 {name=p15 lab=tap12}
C {iopin.sym} -400 600 0 0 {name=p16 lab=tap13}
C {iopin.sym} -400 640 0 0 {name=p17 lab=tap14}
C {iopin.sym} -400 680 0 0 {name=p18 lab=tap15}
C {iopin.sym} -400 720 0 0 {name=p19 lab=tap16}
C {iopin.sym} -400 760 0 0 {name=p20 lab=vss}
T {tap0 and tap16 are the string ends, tied to vrefn and vrefp by the parent (a cell cannot join two pins without a device)} -400 -200 0 0 0.2 0.2 {}
T {bodies on vss, the substrate under the string} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R0 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vrefn}
T {40 kOhm (153 sq), so the 640 kOhm string draws 0.94 uA and a tap still settles to 0.25 LSB within 25 ns} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=R1 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -30 0 1 {name=l3 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 280 30 0 1 {name=l4 sig_type=std_logic lab=tap1}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R2 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 1 {name=l5 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 560 30 0 1 {name=l6 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R3 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l7 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 840 30 0 1 {name=l8 sig_type=std_logic lab=tap3}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R4 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 1 {name=l9 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 1120 30 0 1 {name=l10 sig_type=std_logic lab=tap4}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R5 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l11 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1400 30 0 1 {name=l12 sig_type=std_logic lab=tap5}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R6 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=l13 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 1680 30 0 1 {name=l14 sig_type=std_logic lab=tap6}
C {sg13g2_pr/rppd.sym} 1960 0 0 0 {name=R7 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -30 0 1 {name=l15 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 1960 30 0 1 {name=l16 sig_type=std_logic lab=tap7}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R8 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l17 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 0 290 0 1 {name=l18 sig_type=std_logic lab=tap8}
C {sg13g2_pr/rppd.sym} 280 260 0 0 {name=R9 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 230 0 1 {name=l19 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 280 290 0 1 {name=l20 sig_type=std_logic lab=tap9}
C {sg13g2_pr/rppd.sym} 560 260 0 0 {name=R10 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 230 0 1 {name=l21 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 560 290 0 1 {name=l22 sig_type=std_logic lab=tap10}
C {sg13g2_pr/rppd.sym} 840 260 0 0 {name=R11 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 230 0 1 {name=l23 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 840 290 0 1 {name=l24 sig_type=std_logic lab=tap11}
C {sg13g2_pr/rppd.sym} 1120 260 0 0 {name=R12 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 230 0 1 {name=l25 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 1120 290 0 1 {name=l26 sig_type=std_logic lab=tap12}
C {sg13g2_pr/rppd.sym} 1400 260 0 0 {name=R13 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 230 0 1 {name=l27 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 1400 290 0 1 {name=l28 sig_type=std_logic lab=tap13}
C {sg13g2_pr/rppd.sym} 1680 260 0 0 {name=R14 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 230 0 1 {name=l29 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 1680 290 0 1 {name=l30 sig_type=std_logic lab=tap14}
C {sg13g2_pr/rppd.sym} 1960 260 0 0 {name=R15 w=0.5u l=77.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 230 0 1 {name=l31 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1960 290 0 1 {name=l32 sig_type=std_logic lab=tap15}
