v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vdd_logic}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=in}
C {opin.sym} -400 -140 0 0 {name=p5 lab=out}
C {opin.sym} -400 -100 0 0 {name=p6 lab=out_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=p7 lab=in_b}
C {lab_pin.sym} -20 -100 0 1 {name=p8 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=p9 lab=vdd_logic}
C {lab_pin.sym} 20 -100 0 1 {name=p10 lab=vdd_logic}
T {wide because it has about 0.3 V of overdrive at slow_cold} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p11 lab=in_b}
C {lab_pin.sym} -20 100 0 1 {name=p12 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=p13 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M3 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p15 lab=n1}
C {lab_pin.sym} 380 300 0 1 {name=p16 lab=in}
C {lab_pin.sym} 420 330 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=p18 lab=vss}
T {pull-down at least 5.4x the keeper at ss, -40 C, 3.63 V, vdd_logic 1.08 V with mismatch} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M4 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p19 lab=n2}
C {lab_pin.sym} 780 300 0 1 {name=p20 lab=in_b}
C {lab_pin.sym} 820 330 0 1 {name=p21 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M5 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=p23 lab=n1}
C {lab_pin.sym} 380 -100 0 1 {name=p24 lab=n2}
C {lab_pin.sym} 420 -130 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=p26 lab=vdd}
T {long keeper, weak against the pull-down and still rising within 1.7 ns at slow_cold} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=M6 l=1.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=p27 lab=n2}
C {lab_pin.sym} 780 -100 0 1 {name=p28 lab=n1}
C {lab_pin.sym} 820 -130 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 820 -100 0 1 {name=p30 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=p31 lab=n1}
C {lab_pin.sym} 400 630 0 1 {name=p32 lab=vss}
T {cross-coupled wiring} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=p33 lab=n2}
C {lab_pin.sym} 800 630 0 1 {name=p34 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=p35 lab=out_i}
C {lab_pin.sym} 1280 -100 0 1 {name=p36 lab=n2}
C {lab_pin.sym} 1320 -130 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 1320 -100 0 1 {name=p38 lab=vdd}
T {small first stage loads the latch nodes equally} 1360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=p39 lab=out_i}
C {lab_pin.sym} 1280 100 0 1 {name=p40 lab=n2}
C {lab_pin.sym} 1320 130 0 1 {name=p41 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=p42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=M9 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=p43 lab=out}
C {lab_pin.sym} 1780 -100 0 1 {name=p44 lab=out_i}
C {lab_pin.sym} 1820 -130 0 1 {name=p45 lab=vdd}
C {lab_pin.sym} 1820 -100 0 1 {name=p46 lab=vdd}
T {drives 0.1 pF} 1860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=M10 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=p47 lab=out}
C {lab_pin.sym} 1780 100 0 1 {name=p48 lab=out_i}
C {lab_pin.sym} 1820 130 0 1 {name=p49 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=p50 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 600 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=p51 lab=out_b_i}
C {lab_pin.sym} 1280 600 0 1 {name=p52 lab=n1}
C {lab_pin.sym} 1320 570 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 1320 600 0 1 {name=p54 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 800 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=p55 lab=out_b_i}
C {lab_pin.sym} 1280 800 0 1 {name=p56 lab=n1}
C {lab_pin.sym} 1320 830 0 1 {name=p57 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=p58 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=M13 l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=p59 lab=out_b}
C {lab_pin.sym} 1780 600 0 1 {name=p60 lab=out_b_i}
C {lab_pin.sym} 1820 570 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 1820 600 0 1 {name=p62 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=M14 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=p63 lab=out_b}
C {lab_pin.sym} 1780 800 0 1 {name=p64 lab=out_b_i}
C {lab_pin.sym} 1820 830 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 1820 800 0 1 {name=p66 lab=vss}
