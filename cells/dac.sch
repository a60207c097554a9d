v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=code0}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=code1}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=code2}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=code3}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=code4}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=code5}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=code6}
C {opin.sym} -400 0 0 0 {name=p11 lab=bias}
T {legs are single devices with m equal to their unit count to keep the column run fast, so each leg takes one mismatch draw} -400 -520 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=M1 l=2u w=0.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=p12 lab=iref}
C {lab_pin.sym} -20 -300 0 1 {name=p13 lab=iref}
C {lab_pin.sym} 20 -270 0 1 {name=p14 lab=cref}
C {lab_pin.sym} 20 -300 0 1 {name=p15 lab=vss}
T {cascode bias: stacked diode, same density as the leg cascodes} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=p16 lab=cref}
C {lab_pin.sym} -20 -150 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=p18 lab=nref}
C {lab_pin.sym} 20 -150 0 1 {name=p19 lab=vss}
T {always on: matches the drop of a leg switch} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3 l=8u w=0.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p20 lab=nref}
C {lab_pin.sym} -20 0 0 1 {name=p21 lab=nref}
C {lab_pin.sym} 20 30 0 1 {name=p22 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p23 lab=vss}
T {reference diode: 16 units, so one unit is iref/16} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=M4 l=2u w=0.5u ng=1 m=31 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=p24 lab=sum}
C {lab_pin.sym} 580 -300 0 1 {name=p25 lab=iref}
C {lab_pin.sym} 620 -270 0 1 {name=p26 lab=s_base}
C {lab_pin.sym} 620 -300 0 1 {name=p27 lab=vss}
T {cascode: short, its mismatch barely moves the current} 660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=31 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=p28 lab=s_base}
C {lab_pin.sym} 580 -150 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 620 -120 0 1 {name=p30 lab=d_base}
C {lab_pin.sym} 620 -150 0 1 {name=p31 lab=vss}
T {series switch below the cascode, where its gate has 2 V of drive} 660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M6 l=8u w=0.5u ng=1 m=31 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p32 lab=d_base}
C {lab_pin.sym} 580 0 0 1 {name=p33 lab=nref}
C {lab_pin.sym} 620 30 0 1 {name=p34 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=p35 lab=vss}
T {unit: 0.5u x 8u in moderate inversion (Vov near 0.2 V) for matching} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=M7 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=p36 lab=sum}
C {lab_pin.sym} 1180 -300 0 1 {name=p37 lab=iref}
C {lab_pin.sym} 1220 -270 0 1 {name=p38 lab=s_b0}
C {lab_pin.sym} 1220 -300 0 1 {name=p39 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -150 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=p40 lab=s_b0}
C {lab_pin.sym} 1180 -150 0 1 {name=p41 lab=code0}
C {lab_pin.sym} 1220 -120 0 1 {name=p42 lab=d_b0}
C {lab_pin.sym} 1220 -150 0 1 {name=p43 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M9 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p44 lab=d_b0}
C {lab_pin.sym} 1180 0 0 1 {name=p45 lab=nref}
C {lab_pin.sym} 1220 30 0 1 {name=p46 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=p47 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -300 0 0 {name=M10 l=2u w=0.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=p48 lab=sum}
C {lab_pin.sym} 1780 -300 0 1 {name=p49 lab=iref}
C {lab_pin.sym} 1820 -270 0 1 {name=p50 lab=s_b1}
C {lab_pin.sym} 1820 -300 0 1 {name=p51 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -150 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=p52 lab=s_b1}
C {lab_pin.sym} 1780 -150 0 1 {name=p53 lab=code1}
C {lab_pin.sym} 1820 -120 0 1 {name=p54 lab=d_b1}
C {lab_pin.sym} 1820 -150 0 1 {name=p55 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M12 l=8u w=0.5u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p56 lab=d_b1}
C {lab_pin.sym} 1780 0 0 1 {name=p57 lab=nref}
C {lab_pin.sym} 1820 30 0 1 {name=p58 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=p59 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -300 0 0 {name=M13 l=2u w=0.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=p60 lab=sum}
C {lab_pin.sym} 2380 -300 0 1 {name=p61 lab=iref}
C {lab_pin.sym} 2420 -270 0 1 {name=p62 lab=s_b2}
C {lab_pin.sym} 2420 -300 0 1 {name=p63 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -150 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=p64 lab=s_b2}
C {lab_pin.sym} 2380 -150 0 1 {name=p65 lab=code2}
C {lab_pin.sym} 2420 -120 0 1 {name=p66 lab=d_b2}
C {lab_pin.sym} 2420 -150 0 1 {name=p67 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=M15 l=8u w=0.5u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p68 lab=d_b2}
C {lab_pin.sym} 2380 0 0 1 {name=p69 lab=nref}
C {lab_pin.sym} 2420 30 0 1 {name=p70 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=p71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -300 0 0 {name=M16 l=2u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=p72 lab=sum}
C {lab_pin.sym} 2980 -300 0 1 {name=p73 lab=iref}
C {lab_pin.sym} 3020 -270 0 1 {name=p74 lab=s_b3}
C {lab_pin.sym} 3020 -300 0 1 {name=p75 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -150 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=p76 lab=s_b3}
C {lab_pin.sym} 2980 -150 0 1 {name=p77 lab=code3}
C {lab_pin.sym} 3020 -120 0 1 {name=p78 lab=d_b3}
C {lab_pin.sym} 3020 -150 0 1 {name=p79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=M18 l=8u w=0.5u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=p80 lab=d_b3}
C {lab_pin.sym} 2980 0 0 1 {name=p81 lab=nref}
C {lab_pin.sym} 3020 30 0 1 {name=p82 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=p83 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -300 0 0 {name=M19 l=2u w=0.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=p84 lab=sum}
C {lab_pin.sym} 3580 -300 0 1 {name=p85 lab=iref}
C {lab_pin.sym} 3620 -270 0 1 {name=p86 lab=s_b4}
C {lab_pin.sym} 3620 -300 0 1 {name=p87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -150 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -180 0 1 {name=p88 lab=s_b4}
C {lab_pin.sym} 3580 -150 0 1 {name=p89 lab=code4}
C {lab_pin.sym} 3620 -120 0 1 {name=p90 lab=d_b4}
C {lab_pin.sym} 3620 -150 0 1 {name=p91 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=M21 l=8u w=0.5u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=p92 lab=d_b4}
C {lab_pin.sym} 3580 0 0 1 {name=p93 lab=nref}
C {lab_pin.sym} 3620 30 0 1 {name=p94 lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=p95 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -300 0 0 {name=M22 l=2u w=0.5u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -330 0 1 {name=p96 lab=sum}
C {lab_pin.sym} 4180 -300 0 1 {name=p97 lab=iref}
C {lab_pin.sym} 4220 -270 0 1 {name=p98 lab=s_b5}
C {lab_pin.sym} 4220 -300 0 1 {name=p99 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -150 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -180 0 1 {name=p100 lab=s_b5}
C {lab_pin.sym} 4180 -150 0 1 {name=p101 lab=code5}
C {lab_pin.sym} 4220 -120 0 1 {name=p102 lab=d_b5}
C {lab_pin.sym} 4220 -150 0 1 {name=p103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 0 0 0 {name=M24 l=8u w=0.5u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=p104 lab=d_b5}
C {lab_pin.sym} 4180 0 0 1 {name=p105 lab=nref}
C {lab_pin.sym} 4220 30 0 1 {name=p106 lab=vss}
C {lab_pin.sym} 4220 0 0 1 {name=p107 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -300 0 0 {name=M25 l=2u w=0.5u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -330 0 1 {name=p108 lab=sum}
C {lab_pin.sym} 4780 -300 0 1 {name=p109 lab=iref}
C {lab_pin.sym} 4820 -270 0 1 {name=p110 lab=s_b6}
C {lab_pin.sym} 4820 -300 0 1 {name=p111 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 -150 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -180 0 1 {name=p112 lab=s_b6}
C {lab_pin.sym} 4780 -150 0 1 {name=p113 lab=code6}
C {lab_pin.sym} 4820 -120 0 1 {name=p114 lab=d_b6}
C {lab_pin.sym} 4820 -150 0 1 {name=p115 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 0 0 0 {name=M27 l=8u w=0.5u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=p116 lab=d_b6}
C {lab_pin.sym} 4780 0 0 1 {name=p117 lab=nref}
C {lab_pin.sym} 4820 30 0 1 {name=p118 lab=vss}
C {lab_pin.sym} 4820 0 0 1 {name=p119 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -600 0 0 {name=M28 l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -630 0 1 {name=p120 lab=vdd}
C {lab_pin.sym} 5380 -600 0 1 {name=p121 lab=sum}
C {lab_pin.sym} 5420 -570 0 1 {name=p122 lab=sum}
C {lab_pin.sym} 5420 -600 0 1 {name=p123 lab=vdd}
T {1:2 mirror: the core runs at half the recharge current, and its mismatch only scales the gain} 5460 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5800 -600 0 0 {name=M29 l=2u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -630 0 1 {name=p124 lab=vdd}
C {lab_pin.sym} 5780 -600 0 1 {name=p125 lab=sum}
C {lab_pin.sym} 5820 -570 0 1 {name=p126 lab=bias}
C {lab_pin.sym} 5820 -600 0 1 {name=p127 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -300 0 0 {name=M30 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -330 0 1 {name=p128 lab=bias}
C {lab_pin.sym} 5780 -300 0 1 {name=p129 lab=bias}
C {lab_pin.sym} 5820 -270 0 1 {name=p130 lab=vss}
C {lab_pin.sym} 5820 -300 0 1 {name=p131 lab=vss}
T {master diode: same device as a pixel sink} 5860 -320 0 0 0.2 0.2 {}
