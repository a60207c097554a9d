v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=clk_n}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out}
T {strongarm latch} 0 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -600 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} 280 -600 0 1 {name=p8 lab=clk_n}
C {lab_pin.sym} 320 -570 0 1 {name=p9 lab=tail}
C {lab_pin.sym} 320 -600 0 1 {name=p10 lab=vdd}
T {tail: 1u x 1u limits the current, trading latch referral against a 5 ns decision} 360 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M2 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=p11 lab=tail}
C {lab_pin.sym} -20 -400 0 1 {name=p12 lab=inp}
C {lab_pin.sym} 20 -370 0 1 {name=p13 lab=xp}
C {lab_pin.sym} 20 -400 0 1 {name=p14 lab=vdd}
T {input pair: 8 um2 per side, 1.6 mV pair sigma, and the pixel carries a dummy of exactly this device} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M3 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=p15 lab=tail}
C {lab_pin.sym} 580 -400 0 1 {name=p16 lab=inn}
C {lab_pin.sym} 620 -370 0 1 {name=p17 lab=xn}
C {lab_pin.sym} 620 -400 0 1 {name=p18 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M4 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p19 lab=xp}
C {lab_pin.sym} -20 -200 0 1 {name=p20 lab=outn}
C {lab_pin.sym} 20 -170 0 1 {name=p21 lab=outp}
C {lab_pin.sym} 20 -200 0 1 {name=p22 lab=vdd}
T {latch pmos: refers almost one to one, so as large as the input pair} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M5 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p23 lab=xn}
C {lab_pin.sym} 580 -200 0 1 {name=p24 lab=outp}
C {lab_pin.sym} 620 -170 0 1 {name=p25 lab=outn}
C {lab_pin.sym} 620 -200 0 1 {name=p26 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p27 lab=outp}
C {lab_pin.sym} -20 0 0 1 {name=p28 lab=outn}
C {lab_pin.sym} 20 30 0 1 {name=p29 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p30 lab=vss}
T {latch pair: 8 um2, since the pair gains only a few times before the latch fires} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p31 lab=outn}
C {lab_pin.sym} 580 0 0 1 {name=p32 lab=outp}
C {lab_pin.sym} 620 30 0 1 {name=p33 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=p34 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -400 0 0 {name=M20 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=p35 lab=clk_n}
C {lab_pin.sym} -420 -400 0 1 {name=p36 lab=inp}
C {lab_pin.sym} -380 -370 0 1 {name=p37 lab=clk_n}
C {lab_pin.sym} -380 -400 0 1 {name=p38 lab=vdd}
T {kick cancel: clk_n rises as the tail falls, and this gate charge offsets the pair's} -340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=M21 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=p39 lab=clk_n}
C {lab_pin.sym} 880 -400 0 1 {name=p40 lab=inn}
C {lab_pin.sym} 920 -370 0 1 {name=p41 lab=clk_n}
C {lab_pin.sym} 920 -400 0 1 {name=p42 lab=vdd}
T {reset} 1000 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -400 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=p43 lab=xp}
C {lab_pin.sym} 1280 -400 0 1 {name=p44 lab=clk_n}
C {lab_pin.sym} 1320 -370 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 1320 -400 0 1 {name=p46 lab=vss}
T {reset of xp and xn: 2 um2, since its release refers at one fifth} 1360 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -400 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=p47 lab=xn}
C {lab_pin.sym} 1580 -400 0 1 {name=p48 lab=clk_n}
C {lab_pin.sym} 1620 -370 0 1 {name=p49 lab=vss}
C {lab_pin.sym} 1620 -400 0 1 {name=p50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -400 0 0 {name=M10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -430 0 1 {name=p51 lab=outp}
C {lab_pin.sym} 1880 -400 0 1 {name=p52 lab=clk_n}
C {lab_pin.sym} 1920 -370 0 1 {name=p53 lab=vss}
C {lab_pin.sym} 1920 -400 0 1 {name=p54 lab=vss}
T {reset of the outputs: small, it does not refer to the input} 1960 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -400 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=p55 lab=outn}
C {lab_pin.sym} 2180 -400 0 1 {name=p56 lab=clk_n}
C {lab_pin.sym} 2220 -370 0 1 {name=p57 lab=vss}
C {lab_pin.sym} 2220 -400 0 1 {name=p58 lab=vss}
T {output buffers} 0 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=p59 lab=vdd}
C {lab_pin.sym} -20 500 0 1 {name=p60 lab=outp}
C {lab_pin.sym} 20 530 0 1 {name=p61 lab=setp_n}
C {lab_pin.sym} 20 500 0 1 {name=p62 lab=vdd}
T {buffers: a fixed load on the latch, since a bare sr latch loads it by its own state} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=p63 lab=setp_n}
C {lab_pin.sym} -20 700 0 1 {name=p64 lab=outp}
C {lab_pin.sym} 20 730 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=p66 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 500 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=p67 lab=vdd}
C {lab_pin.sym} 380 500 0 1 {name=p68 lab=outn}
C {lab_pin.sym} 420 530 0 1 {name=p69 lab=setn_n}
C {lab_pin.sym} 420 500 0 1 {name=p70 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=p71 lab=setn_n}
C {lab_pin.sym} 380 700 0 1 {name=p72 lab=outn}
C {lab_pin.sym} 420 730 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=p74 lab=vss}
T {sr latch} 800 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 500 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=p75 lab=vdd}
C {lab_pin.sym} 780 500 0 1 {name=p76 lab=setn_n}
C {lab_pin.sym} 820 530 0 1 {name=p77 lab=out}
C {lab_pin.sym} 820 500 0 1 {name=p78 lab=vdd}
T {sr latch: small, out drives only a level_down input} 860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 500 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 1080 500 0 1 {name=p80 lab=qb}
C {lab_pin.sym} 1120 530 0 1 {name=p81 lab=out}
C {lab_pin.sym} 1120 500 0 1 {name=p82 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=p83 lab=out}
C {lab_pin.sym} 780 700 0 1 {name=p84 lab=setn_n}
C {lab_pin.sym} 820 730 0 1 {name=p85 lab=n1}
C {lab_pin.sym} 820 700 0 1 {name=p86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=p87 lab=n1}
C {lab_pin.sym} 780 900 0 1 {name=p88 lab=qb}
C {lab_pin.sym} 820 930 0 1 {name=p89 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=p90 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 500 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=p91 lab=vdd}
C {lab_pin.sym} 1380 500 0 1 {name=p92 lab=setp_n}
C {lab_pin.sym} 1420 530 0 1 {name=p93 lab=qb}
C {lab_pin.sym} 1420 500 0 1 {name=p94 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 500 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=p95 lab=vdd}
C {lab_pin.sym} 1680 500 0 1 {name=p96 lab=out}
C {lab_pin.sym} 1720 530 0 1 {name=p97 lab=qb}
C {lab_pin.sym} 1720 500 0 1 {name=p98 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=p99 lab=qb}
C {lab_pin.sym} 1380 700 0 1 {name=p100 lab=setp_n}
C {lab_pin.sym} 1420 730 0 1 {name=p101 lab=n2}
C {lab_pin.sym} 1420 700 0 1 {name=p102 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=p103 lab=n2}
C {lab_pin.sym} 1380 900 0 1 {name=p104 lab=out}
C {lab_pin.sym} 1420 930 0 1 {name=p105 lab=vss}
C {lab_pin.sym} 1420 900 0 1 {name=p106 lab=vss}
T {wire loads} 2000 300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 470 0 1 {name=p107 lab=outp}
C {lab_pin.sym} 2000 530 0 1 {name=p108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 500 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2200 470 0 1 {name=p109 lab=outn}
C {lab_pin.sym} 2200 530 0 1 {name=p110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 500 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 470 0 1 {name=p111 lab=out}
C {lab_pin.sym} 2400 530 0 1 {name=p112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 500 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2600 470 0 1 {name=p113 lab=qb}
C {lab_pin.sym} 2600 530 0 1 {name=p114 lab=vss}
T {input wiring to the pair and the kick-cancel gates, alike on both inputs} 2800 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 500 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 470 0 1 {name=p115 lab=inp}
C {lab_pin.sym} 2800 530 0 1 {name=p116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 500 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 470 0 1 {name=p117 lab=inn}
C {lab_pin.sym} 3000 530 0 1 {name=p118 lab=vss}
