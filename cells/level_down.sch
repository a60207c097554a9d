v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd_logic}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=in}
C {opin.sym} -400 -180 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=p5 lab=out}
C {lab_pin.sym} -20 -100 0 1 {name=p6 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=p7 lab=vdd_logic}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=vdd_logic}
T {wide because the pull-up has only 1.08 V of gate drive at slow_cold} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p9 lab=out}
C {lab_pin.sym} -20 100 0 1 {name=p10 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p12 lab=vss}
T {narrow, driven with the full 3.3 V} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=p13 lab=out}
C {lab_pin.sym} 300 130 0 1 {name=p14 lab=vss}
T {output wiring} 340 80 0 0 0.2 0.2 {}
