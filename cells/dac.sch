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
T {every unit and its cascode are instances of their own, so each unit takes its own mismatch draw} -400 -820 0 0 0.25 0.25 {}
T {every unit conducts at every code and its current is steered to sum or dump, which keeps code-dependent charge off the reference and the cascode line} -400 -780 0 0 0.25 0.25 {}
T {each steering switch is one 1u finger. The unit's cascode keeps the switch's drop off the unit, so the switch only has to leave that cascode saturated. At code 127 and slow_cold, leg 6's cascode keeps 0.62 V against the 0.11 V it needs. Drops beside the switches are from an operating point of this schematic at slow_cold} -400 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR[14:0] l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p12 lab=iref}
C {lab_pin.sym} -20 0 0 1 {name=p13 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=p14 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p15 lab=vss}
T {reference diode: 15 units, so one unit is iref/15} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MCOPY[7:0] l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p16 lab=copy}
C {lab_pin.sym} -20 300 0 1 {name=p17 lab=iref}
C {lab_pin.sym} 20 330 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=p19 lab=vss}
T {8/15 iref copy feeds a separate cascode line to keep switching kicks off the reference diode} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=p20 lab=vdd}
C {lab_pin.sym} -20 -600 0 1 {name=p21 lab=copy}
C {lab_pin.sym} 20 -570 0 1 {name=p22 lab=copy}
C {lab_pin.sym} 20 -600 0 1 {name=p23 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=p24 lab=vdd}
C {lab_pin.sym} 280 -600 0 1 {name=p25 lab=copy}
C {lab_pin.sym} 320 -570 0 1 {name=p26 lab=cascode}
C {lab_pin.sym} 320 -600 0 1 {name=p27 lab=vdd}
T {1:1 copy, long for a steady current} 360 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -300 0 0 {name=MSC[7:0] l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=p28 lab=cascode}
C {lab_pin.sym} 280 -300 0 1 {name=p29 lab=cascode}
C {lab_pin.sym} 320 -270 0 1 {name=p30 lab=stack}
C {lab_pin.sym} 320 -300 0 1 {name=p31 lab=vss}
T {stacked diodes at cascode and unit density give every unit the drain voltage of the reference diode} 360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MS[7:0] l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=p32 lab=stack}
C {lab_pin.sym} 280 0 0 1 {name=p33 lab=stack}
C {lab_pin.sym} 320 30 0 1 {name=p34 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=p35 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=p36 lab=sum}
C {lab_pin.sym} 880 -300 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=p38 lab=steer_base}
C {lab_pin.sym} 920 -300 0 1 {name=p39 lab=vss}
T {always on, the same 1u switch as a steered leg: 22 mV at 4.7 uA, code 127} 960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=MBC[27:0] l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=p40 lab=steer_base}
C {lab_pin.sym} 880 -150 0 1 {name=p41 lab=cascode}
C {lab_pin.sym} 920 -120 0 1 {name=p42 lab=mid_base[27:0]}
C {lab_pin.sym} 920 -150 0 1 {name=p43 lab=vss}
T {cascode: short, its mismatch barely moves the current} 960 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MB[27:0] l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p44 lab=mid_base[27:0]}
C {lab_pin.sym} 880 0 0 1 {name=p45 lab=iref}
C {lab_pin.sym} 920 30 0 1 {name=p46 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=p47 lab=vss}
T {unit: 0.5u x 8u in moderate inversion (Vov near 0.2 V) for matching; base leg of 28 units sets code 0 near 9.5 uA} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -300 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=p48 lab=sum}
C {lab_pin.sym} 1580 -300 0 1 {name=p49 lab=code0}
C {lab_pin.sym} 1620 -270 0 1 {name=p50 lab=steer_0}
C {lab_pin.sym} 1620 -300 0 1 {name=p51 lab=vss}
T {1u: 0.8 mV at 0.17 uA, code 127} 1660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -300 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 1 {name=p52 lab=dump}
C {lab_pin.sym} 1880 -300 0 1 {name=p53 lab=code_b0}
C {lab_pin.sym} 1920 -270 0 1 {name=p54 lab=steer_0}
C {lab_pin.sym} 1920 -300 0 1 {name=p55 lab=vss}
T {1u: 1.0 mV at 0.17 uA, code 0} 1960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -600 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 1 {name=p56 lab=vdd}
C {lab_pin.sym} 1880 -600 0 1 {name=p57 lab=code0}
C {lab_pin.sym} 1920 -570 0 1 {name=p58 lab=code_b0}
C {lab_pin.sym} 1920 -600 0 1 {name=p59 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -450 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -480 0 1 {name=p60 lab=code_b0}
C {lab_pin.sym} 1880 -450 0 1 {name=p61 lab=code0}
C {lab_pin.sym} 1920 -420 0 1 {name=p62 lab=vss}
C {lab_pin.sym} 1920 -450 0 1 {name=p63 lab=vss}
T {local inverter for the dump switch, a few fF on the code line} 1960 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -150 0 0 {name=MC0 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=p64 lab=steer_0}
C {lab_pin.sym} 1580 -150 0 1 {name=p65 lab=cascode}
C {lab_pin.sym} 1620 -120 0 1 {name=p66 lab=mid0}
C {lab_pin.sym} 1620 -150 0 1 {name=p67 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MU0 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p68 lab=mid0}
C {lab_pin.sym} 1580 0 0 1 {name=p69 lab=iref}
C {lab_pin.sym} 1620 30 0 1 {name=p70 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=p71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -300 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=p72 lab=sum}
C {lab_pin.sym} 2280 -300 0 1 {name=p73 lab=code1}
C {lab_pin.sym} 2320 -270 0 1 {name=p74 lab=steer_1}
C {lab_pin.sym} 2320 -300 0 1 {name=p75 lab=vss}
T {1u: 1.6 mV at 0.33 uA, code 127} 2360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -300 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=p76 lab=dump}
C {lab_pin.sym} 2580 -300 0 1 {name=p77 lab=code_b1}
C {lab_pin.sym} 2620 -270 0 1 {name=p78 lab=steer_1}
C {lab_pin.sym} 2620 -300 0 1 {name=p79 lab=vss}
T {1u: 1.9 mV at 0.33 uA, code 0} 2660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -600 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 1 {name=p80 lab=vdd}
C {lab_pin.sym} 2580 -600 0 1 {name=p81 lab=code1}
C {lab_pin.sym} 2620 -570 0 1 {name=p82 lab=code_b1}
C {lab_pin.sym} 2620 -600 0 1 {name=p83 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -450 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -480 0 1 {name=p84 lab=code_b1}
C {lab_pin.sym} 2580 -450 0 1 {name=p85 lab=code1}
C {lab_pin.sym} 2620 -420 0 1 {name=p86 lab=vss}
C {lab_pin.sym} 2620 -450 0 1 {name=p87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -150 0 0 {name=MC1[1:0] l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 1 {name=p88 lab=steer_1}
C {lab_pin.sym} 2280 -150 0 1 {name=p89 lab=cascode}
C {lab_pin.sym} 2320 -120 0 1 {name=p90 lab=mid1[1:0]}
C {lab_pin.sym} 2320 -150 0 1 {name=p91 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=MU1[1:0] l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=p92 lab=mid1[1:0]}
C {lab_pin.sym} 2280 0 0 1 {name=p93 lab=iref}
C {lab_pin.sym} 2320 30 0 1 {name=p94 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=p95 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -300 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=p96 lab=sum}
C {lab_pin.sym} 2980 -300 0 1 {name=p97 lab=code2}
C {lab_pin.sym} 3020 -270 0 1 {name=p98 lab=steer_2}
C {lab_pin.sym} 3020 -300 0 1 {name=p99 lab=vss}
T {1u: 3.2 mV at 0.67 uA, code 127} 3060 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -300 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 1 {name=p100 lab=dump}
C {lab_pin.sym} 3280 -300 0 1 {name=p101 lab=code_b2}
C {lab_pin.sym} 3320 -270 0 1 {name=p102 lab=steer_2}
C {lab_pin.sym} 3320 -300 0 1 {name=p103 lab=vss}
T {1u: 3.9 mV at 0.67 uA, code 0} 3360 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -600 0 0 {name=M24 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -630 0 1 {name=p104 lab=vdd}
C {lab_pin.sym} 3280 -600 0 1 {name=p105 lab=code2}
C {lab_pin.sym} 3320 -570 0 1 {name=p106 lab=code_b2}
C {lab_pin.sym} 3320 -600 0 1 {name=p107 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -450 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -480 0 1 {name=p108 lab=code_b2}
C {lab_pin.sym} 3280 -450 0 1 {name=p109 lab=code2}
C {lab_pin.sym} 3320 -420 0 1 {name=p110 lab=vss}
C {lab_pin.sym} 3320 -450 0 1 {name=p111 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -150 0 0 {name=MC2[3:0] l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 1 {name=p112 lab=steer_2}
C {lab_pin.sym} 2980 -150 0 1 {name=p113 lab=cascode}
C {lab_pin.sym} 3020 -120 0 1 {name=p114 lab=mid2[3:0]}
C {lab_pin.sym} 3020 -150 0 1 {name=p115 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MU2[3:0] l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=p116 lab=mid2[3:0]}
C {lab_pin.sym} 2980 0 0 1 {name=p117 lab=iref}
C {lab_pin.sym} 3020 30 0 1 {name=p118 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=p119 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -300 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -330 0 1 {name=p120 lab=sum}
C {lab_pin.sym} 3680 -300 0 1 {name=p121 lab=code3}
C {lab_pin.sym} 3720 -270 0 1 {name=p122 lab=steer_3}
C {lab_pin.sym} 3720 -300 0 1 {name=p123 lab=vss}
T {1u: 6.4 mV at 1.3 uA, code 127} 3760 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -300 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -330 0 1 {name=p124 lab=dump}
C {lab_pin.sym} 3980 -300 0 1 {name=p125 lab=code_b3}
C {lab_pin.sym} 4020 -270 0 1 {name=p126 lab=steer_3}
C {lab_pin.sym} 4020 -300 0 1 {name=p127 lab=vss}
T {1u: 7.7 mV at 1.3 uA, code 0} 4060 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -600 0 0 {name=M30 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -630 0 1 {name=p128 lab=vdd}
C {lab_pin.sym} 3980 -600 0 1 {name=p129 lab=code3}
C {lab_pin.sym} 4020 -570 0 1 {name=p130 lab=code_b3}
C {lab_pin.sym} 4020 -600 0 1 {name=p131 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 -450 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 -480 0 1 {name=p132 lab=code_b3}
C {lab_pin.sym} 3980 -450 0 1 {name=p133 lab=code3}
C {lab_pin.sym} 4020 -420 0 1 {name=p134 lab=vss}
C {lab_pin.sym} 4020 -450 0 1 {name=p135 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -150 0 0 {name=MC3[7:0] l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -180 0 1 {name=p136 lab=steer_3}
C {lab_pin.sym} 3680 -150 0 1 {name=p137 lab=cascode}
C {lab_pin.sym} 3720 -120 0 1 {name=p138 lab=mid3[7:0]}
C {lab_pin.sym} 3720 -150 0 1 {name=p139 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 0 0 0 {name=MU3[7:0] l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -30 0 1 {name=p140 lab=mid3[7:0]}
C {lab_pin.sym} 3680 0 0 1 {name=p141 lab=iref}
C {lab_pin.sym} 3720 30 0 1 {name=p142 lab=vss}
C {lab_pin.sym} 3720 0 0 1 {name=p143 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -300 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -330 0 1 {name=p144 lab=sum}
C {lab_pin.sym} 4380 -300 0 1 {name=p145 lab=code4}
C {lab_pin.sym} 4420 -270 0 1 {name=p146 lab=steer_4}
C {lab_pin.sym} 4420 -300 0 1 {name=p147 lab=vss}
T {1u: 13 mV at 2.7 uA, code 127} 4460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 -300 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -330 0 1 {name=p148 lab=dump}
C {lab_pin.sym} 4680 -300 0 1 {name=p149 lab=code_b4}
C {lab_pin.sym} 4720 -270 0 1 {name=p150 lab=steer_4}
C {lab_pin.sym} 4720 -300 0 1 {name=p151 lab=vss}
T {1u: 15 mV at 2.7 uA, code 0} 4760 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 -600 0 0 {name=M36 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4720 -630 0 1 {name=p152 lab=vdd}
C {lab_pin.sym} 4680 -600 0 1 {name=p153 lab=code4}
C {lab_pin.sym} 4720 -570 0 1 {name=p154 lab=code_b4}
C {lab_pin.sym} 4720 -600 0 1 {name=p155 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 -450 0 0 {name=M37 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 -480 0 1 {name=p156 lab=code_b4}
C {lab_pin.sym} 4680 -450 0 1 {name=p157 lab=code4}
C {lab_pin.sym} 4720 -420 0 1 {name=p158 lab=vss}
C {lab_pin.sym} 4720 -450 0 1 {name=p159 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -150 0 0 {name=MC4[15:0] l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -180 0 1 {name=p160 lab=steer_4}
C {lab_pin.sym} 4380 -150 0 1 {name=p161 lab=cascode}
C {lab_pin.sym} 4420 -120 0 1 {name=p162 lab=mid4[15:0]}
C {lab_pin.sym} 4420 -150 0 1 {name=p163 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 0 0 0 {name=MU4[15:0] l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=p164 lab=mid4[15:0]}
C {lab_pin.sym} 4380 0 0 1 {name=p165 lab=iref}
C {lab_pin.sym} 4420 30 0 1 {name=p166 lab=vss}
C {lab_pin.sym} 4420 0 0 1 {name=p167 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -300 0 0 {name=M40 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -330 0 1 {name=p168 lab=sum}
C {lab_pin.sym} 5080 -300 0 1 {name=p169 lab=code5}
C {lab_pin.sym} 5120 -270 0 1 {name=p170 lab=steer_5}
C {lab_pin.sym} 5120 -300 0 1 {name=p171 lab=vss}
T {1u: 25 mV at 5.3 uA, code 127} 5160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 -300 0 0 {name=M41 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -330 0 1 {name=p172 lab=dump}
C {lab_pin.sym} 5380 -300 0 1 {name=p173 lab=code_b5}
C {lab_pin.sym} 5420 -270 0 1 {name=p174 lab=steer_5}
C {lab_pin.sym} 5420 -300 0 1 {name=p175 lab=vss}
T {1u: 30 mV at 5.3 uA, code 0} 5460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5400 -600 0 0 {name=M42 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5420 -630 0 1 {name=p176 lab=vdd}
C {lab_pin.sym} 5380 -600 0 1 {name=p177 lab=code5}
C {lab_pin.sym} 5420 -570 0 1 {name=p178 lab=code_b5}
C {lab_pin.sym} 5420 -600 0 1 {name=p179 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 -450 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5420 -480 0 1 {name=p180 lab=code_b5}
C {lab_pin.sym} 5380 -450 0 1 {name=p181 lab=code5}
C {lab_pin.sym} 5420 -420 0 1 {name=p182 lab=vss}
C {lab_pin.sym} 5420 -450 0 1 {name=p183 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -150 0 0 {name=MC5[31:0] l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -180 0 1 {name=p184 lab=steer_5}
C {lab_pin.sym} 5080 -150 0 1 {name=p185 lab=cascode}
C {lab_pin.sym} 5120 -120 0 1 {name=p186 lab=mid5[31:0]}
C {lab_pin.sym} 5120 -150 0 1 {name=p187 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 0 0 0 {name=MU5[31:0] l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5120 -30 0 1 {name=p188 lab=mid5[31:0]}
C {lab_pin.sym} 5080 0 0 1 {name=p189 lab=iref}
C {lab_pin.sym} 5120 30 0 1 {name=p190 lab=vss}
C {lab_pin.sym} 5120 0 0 1 {name=p191 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -300 0 0 {name=M46 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -330 0 1 {name=p192 lab=sum}
C {lab_pin.sym} 5780 -300 0 1 {name=p193 lab=code6}
C {lab_pin.sym} 5820 -270 0 1 {name=p194 lab=steer_6}
C {lab_pin.sym} 5820 -300 0 1 {name=p195 lab=vss}
T {1u: 49 mV at 10.7 uA, code 127} 5860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 -300 0 0 {name=M47 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 -330 0 1 {name=p196 lab=dump}
C {lab_pin.sym} 6080 -300 0 1 {name=p197 lab=code_b6}
C {lab_pin.sym} 6120 -270 0 1 {name=p198 lab=steer_6}
C {lab_pin.sym} 6120 -300 0 1 {name=p199 lab=vss}
T {1u: 58 mV at 10.7 uA, code 0} 6160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 -600 0 0 {name=M48 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 -630 0 1 {name=p200 lab=vdd}
C {lab_pin.sym} 6080 -600 0 1 {name=p201 lab=code6}
C {lab_pin.sym} 6120 -570 0 1 {name=p202 lab=code_b6}
C {lab_pin.sym} 6120 -600 0 1 {name=p203 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 -450 0 0 {name=M49 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 -480 0 1 {name=p204 lab=code_b6}
C {lab_pin.sym} 6080 -450 0 1 {name=p205 lab=code6}
C {lab_pin.sym} 6120 -420 0 1 {name=p206 lab=vss}
C {lab_pin.sym} 6120 -450 0 1 {name=p207 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 -150 0 0 {name=MC6[63:0] l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -180 0 1 {name=p208 lab=steer_6}
C {lab_pin.sym} 5780 -150 0 1 {name=p209 lab=cascode}
C {lab_pin.sym} 5820 -120 0 1 {name=p210 lab=mid6[63:0]}
C {lab_pin.sym} 5820 -150 0 1 {name=p211 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 0 0 0 {name=MU6[63:0] l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 1 {name=p212 lab=mid6[63:0]}
C {lab_pin.sym} 5780 0 0 1 {name=p213 lab=iref}
C {lab_pin.sym} 5820 30 0 1 {name=p214 lab=vss}
C {lab_pin.sym} 5820 0 0 1 {name=p215 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6500 -600 0 0 {name=M52 l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6520 -630 0 1 {name=p216 lab=vdd}
C {lab_pin.sym} 6480 -600 0 1 {name=p217 lab=sum}
C {lab_pin.sym} 6520 -570 0 1 {name=p218 lab=sum}
C {lab_pin.sym} 6520 -600 0 1 {name=p219 lab=vdd}
T {1:2 mirror: the core runs at half the recharge current, and its mismatch only scales the gain} 6560 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6900 -600 0 0 {name=M53 l=2u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6920 -630 0 1 {name=p220 lab=vdd}
C {lab_pin.sym} 6880 -600 0 1 {name=p221 lab=sum}
C {lab_pin.sym} 6920 -570 0 1 {name=p222 lab=bias}
C {lab_pin.sym} 6920 -600 0 1 {name=p223 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6900 -300 0 0 {name=M54 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6920 -330 0 1 {name=p224 lab=bias}
C {lab_pin.sym} 6880 -300 0 1 {name=p225 lab=bias}
C {lab_pin.sym} 6920 -270 0 1 {name=p226 lab=vss}
C {lab_pin.sym} 6920 -300 0 1 {name=p227 lab=vss}
T {master diode: same device as a pixel sink} 6960 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7500 -600 0 0 {name=M55 l=2u w=4u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7520 -630 0 1 {name=p228 lab=vdd}
C {lab_pin.sym} 7480 -600 0 1 {name=p229 lab=dump}
C {lab_pin.sym} 7520 -570 0 1 {name=p230 lab=dump}
C {lab_pin.sym} 7520 -600 0 1 {name=p231 lab=vdd}
T {dump diode equal to the summing diode holds the dump near the summing node voltage} 7560 -620 0 0 0.2 0.2 {}
