v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vex}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -320 0 0 {name=p3 lab=tap}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1 w=0.5u l=78u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=p4 lab=vex}
C {lab_pin.sym} 0 -270 0 1 {name=p5 lab=vex}
T {dummy: the end segments see the same neighbours} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R2 w=0.5u l=78u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=p6 lab=vex}
C {lab_pin.sym} 0 -70 0 1 {name=p7 lab=n4}
T {segment: 40 kohm, 200 kohm in all keeps the ladder at 20 uW} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R3 w=0.5u l=78u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=p8 lab=n4}
C {lab_pin.sym} 0 130 0 1 {name=p9 lab=n3}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=0.5u l=78u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=p10 lab=n3}
C {lab_pin.sym} 0 330 0 1 {name=p11 lab=n2}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R5 w=0.5u l=78u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=p12 lab=n2}
C {lab_pin.sym} 0 530 0 1 {name=p13 lab=tap}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R6 w=0.5u l=76.2u m=1 b=0 model=rppd body=sub! spiceprefix=X}
T {76.2 um: tap at 19.63% of vex, which centres the calibrated dead time over the one-sided LSB, the comparator lag and the corners} 60 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 670 0 1 {name=p14 lab=tap}
C {lab_pin.sym} 0 730 0 1 {name=p15 lab=vss}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R7 w=0.5u l=78u m=1 b=0 model=rppd body=sub! spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=p16 lab=vss}
C {lab_pin.sym} 0 930 0 1 {name=p17 lab=vss}
T {dummy} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/ptap1.sym} 400 300 0 0 {name=R8 model=ptap1 spiceprefix=X w=0.78e-6 l=0.78e-6}
C {lab_pin.sym} 400 270 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 400 330 0 1 {name=p19 lab=sub!}
T {substrate tap: ties the resistor body to vss} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=C1 w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 670 0 1 {name=p20 lab=tap}
C {lab_pin.sym} 400 730 0 1 {name=p21 lab=vss}
T {2 pF, near the replica anode, so the kickback on both inputs is alike} 460 680 0 0 0.2 0.2 {}
