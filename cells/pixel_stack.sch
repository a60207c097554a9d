v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -780 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -760 0 0 {name=p3 lab=vex}
C {iopin.sym} -400 -740 0 0 {name=p4 lab=bias}
C {ipin.sym} -400 -720 0 0 {name=p5 lab=clear}
C {iopin.sym} -400 -700 0 0 {name=p6 lab=anode0}
C {iopin.sym} -400 -680 0 0 {name=p7 lab=anode1}
C {iopin.sym} -400 -660 0 0 {name=p8 lab=anode2}
C {iopin.sym} -400 -640 0 0 {name=p9 lab=anode3}
C {iopin.sym} -400 -620 0 0 {name=p10 lab=anode_replica}
C {iopin.sym} -400 -600 0 0 {name=p11 lab=anode4}
C {iopin.sym} -400 -580 0 0 {name=p12 lab=anode5}
C {iopin.sym} -400 -560 0 0 {name=p13 lab=anode6}
C {iopin.sym} -400 -540 0 0 {name=p14 lab=anode7}
C {ipin.sym} -400 -520 0 0 {name=p15 lab=hold0}
C {ipin.sym} -400 -500 0 0 {name=p16 lab=hold1}
C {ipin.sym} -400 -480 0 0 {name=p17 lab=hold2}
C {ipin.sym} -400 -460 0 0 {name=p18 lab=hold3}
C {ipin.sym} -400 -440 0 0 {name=p19 lab=hold_replica}
C {ipin.sym} -400 -420 0 0 {name=p20 lab=hold4}
C {ipin.sym} -400 -400 0 0 {name=p21 lab=hold5}
C {ipin.sym} -400 -380 0 0 {name=p22 lab=hold6}
C {ipin.sym} -400 -360 0 0 {name=p23 lab=hold7}
C {ipin.sym} -400 -340 0 0 {name=p24 lab=sink_on0}
C {ipin.sym} -400 -320 0 0 {name=p25 lab=sink_on1}
C {ipin.sym} -400 -300 0 0 {name=p26 lab=sink_on2}
C {ipin.sym} -400 -280 0 0 {name=p27 lab=sink_on3}
C {ipin.sym} -400 -260 0 0 {name=p28 lab=sink_on4}
C {ipin.sym} -400 -240 0 0 {name=p29 lab=sink_on5}
C {ipin.sym} -400 -220 0 0 {name=p30 lab=sink_on6}
C {ipin.sym} -400 -200 0 0 {name=p31 lab=sink_on7}
C {opin.sym} -400 -180 0 0 {name=p32 lab=hit0}
C {opin.sym} -400 -160 0 0 {name=p33 lab=hit1}
C {opin.sym} -400 -140 0 0 {name=p34 lab=hit2}
C {opin.sym} -400 -120 0 0 {name=p35 lab=hit3}
C {opin.sym} -400 -100 0 0 {name=p36 lab=hit4}
C {opin.sym} -400 -80 0 0 {name=p37 lab=hit5}
C {opin.sym} -400 -60 0 0 {name=p38 lab=hit6}
C {opin.sym} -400 -40 0 0 {name=p39 lab=hit7}
C {opin.sym} -400 -20 0 0 {name=p40 lab=hit_replica}
T {pixel stack: a dummy tile at each end, the replica in the middle} 0 -920 0 0 0.4 0.4 {}
C {pixel.sym} 0 0 0 0 {name=xend_left}
C {lab_pin.sym} -100 -60 0 1 {name=l0_0 lab=vdd}
C {lab_pin.sym} -100 -40 0 1 {name=l0_1 lab=vss}
C {lab_pin.sym} -100 -20 0 1 {name=l0_2 lab=vex}
C {lab_pin.sym} -100 0 0 1 {name=l0_3 lab=vex}
C {lab_pin.sym} -100 20 0 1 {name=l0_4 lab=vex}
C {lab_pin.sym} -100 40 0 1 {name=l0_5 lab=bias}
C {lab_pin.sym} 100 -60 0 0 {name=l0_6 lab=vss}
C {lab_pin.sym} 100 -40 0 0 {name=l0_7 lab=vdd}
C {lab_pin.sym} 100 -20 0 0 {name=l0_8 lab=clear}
C {lab_pin.sym} 100 0 0 0 {name=l0_9 lab=hit_end_left}
C {pixel.sym} 320 0 0 0 {name=x0}
C {lab_pin.sym} 220 -60 0 1 {name=l1_0 lab=vdd}
C {lab_pin.sym} 220 -40 0 1 {name=l1_1 lab=vss}
C {lab_pin.sym} 220 -20 0 1 {name=l1_2 lab=vex}
C {lab_pin.sym} 220 0 0 1 {name=l1_3 lab=anode0}
C {lab_pin.sym} 220 20 0 1 {name=l1_4 lab=anode0}
C {lab_pin.sym} 220 40 0 1 {name=l1_5 lab=bias}
C {lab_pin.sym} 420 -60 0 0 {name=l1_6 lab=sink_on0}
C {lab_pin.sym} 420 -40 0 0 {name=l1_7 lab=hold0}
C {lab_pin.sym} 420 -20 0 0 {name=l1_8 lab=clear}
C {lab_pin.sym} 420 0 0 0 {name=l1_9 lab=hit0}
C {pixel.sym} 640 0 0 0 {name=x1}
C {lab_pin.sym} 540 -60 0 1 {name=l2_0 lab=vdd}
C {lab_pin.sym} 540 -40 0 1 {name=l2_1 lab=vss}
C {lab_pin.sym} 540 -20 0 1 {name=l2_2 lab=vex}
C {lab_pin.sym} 540 0 0 1 {name=l2_3 lab=anode1}
C {lab_pin.sym} 540 20 0 1 {name=l2_4 lab=anode1}
C {lab_pin.sym} 540 40 0 1 {name=l2_5 lab=bias}
C {lab_pin.sym} 740 -60 0 0 {name=l2_6 lab=sink_on1}
C {lab_pin.sym} 740 -40 0 0 {name=l2_7 lab=hold1}
C {lab_pin.sym} 740 -20 0 0 {name=l2_8 lab=clear}
C {lab_pin.sym} 740 0 0 0 {name=l2_9 lab=hit1}
C {pixel.sym} 960 0 0 0 {name=x2}
C {lab_pin.sym} 860 -60 0 1 {name=l3_0 lab=vdd}
C {lab_pin.sym} 860 -40 0 1 {name=l3_1 lab=vss}
C {lab_pin.sym} 860 -20 0 1 {name=l3_2 lab=vex}
C {lab_pin.sym} 860 0 0 1 {name=l3_3 lab=anode2}
C {lab_pin.sym} 860 20 0 1 {name=l3_4 lab=anode2}
C {lab_pin.sym} 860 40 0 1 {name=l3_5 lab=bias}
C {lab_pin.sym} 1060 -60 0 0 {name=l3_6 lab=sink_on2}
C {lab_pin.sym} 1060 -40 0 0 {name=l3_7 lab=hold2}
C {lab_pin.sym} 1060 -20 0 0 {name=l3_8 lab=clear}
C {lab_pin.sym} 1060 0 0 0 {name=l3_9 lab=hit2}
C {pixel.sym} 1280 0 0 0 {name=x3}
C {lab_pin.sym} 1180 -60 0 1 {name=l4_0 lab=vdd}
C {lab_pin.sym} 1180 -40 0 1 {name=l4_1 lab=vss}
C {lab_pin.sym} 1180 -20 0 1 {name=l4_2 lab=vex}
C {lab_pin.sym} 1180 0 0 1 {name=l4_3 lab=anode3}
C {lab_pin.sym} 1180 20 0 1 {name=l4_4 lab=anode3}
C {lab_pin.sym} 1180 40 0 1 {name=l4_5 lab=bias}
C {lab_pin.sym} 1380 -60 0 0 {name=l4_6 lab=sink_on3}
C {lab_pin.sym} 1380 -40 0 0 {name=l4_7 lab=hold3}
C {lab_pin.sym} 1380 -20 0 0 {name=l4_8 lab=clear}
C {lab_pin.sym} 1380 0 0 0 {name=l4_9 lab=hit3}
C {pixel.sym} 1600 0 0 0 {name=xreplica}
C {lab_pin.sym} 1500 -60 0 1 {name=l5_0 lab=vdd}
C {lab_pin.sym} 1500 -40 0 1 {name=l5_1 lab=vss}
C {lab_pin.sym} 1500 -20 0 1 {name=l5_2 lab=vex}
C {lab_pin.sym} 1500 0 0 1 {name=l5_3 lab=anode_replica}
C {lab_pin.sym} 1500 20 0 1 {name=l5_4 lab=vdd}
C {lab_pin.sym} 1500 40 0 1 {name=l5_5 lab=bias}
C {lab_pin.sym} 1700 -60 0 0 {name=l5_6 lab=vdd}
C {lab_pin.sym} 1700 -40 0 0 {name=l5_7 lab=hold_replica}
C {lab_pin.sym} 1700 -20 0 0 {name=l5_8 lab=clear}
C {lab_pin.sym} 1700 0 0 0 {name=l5_9 lab=hit_replica}
C {pixel.sym} 1920 0 0 0 {name=x4}
C {lab_pin.sym} 1820 -60 0 1 {name=l6_0 lab=vdd}
C {lab_pin.sym} 1820 -40 0 1 {name=l6_1 lab=vss}
C {lab_pin.sym} 1820 -20 0 1 {name=l6_2 lab=vex}
C {lab_pin.sym} 1820 0 0 1 {name=l6_3 lab=anode4}
C {lab_pin.sym} 1820 20 0 1 {name=l6_4 lab=anode4}
C {lab_pin.sym} 1820 40 0 1 {name=l6_5 lab=bias}
C {lab_pin.sym} 2020 -60 0 0 {name=l6_6 lab=sink_on4}
C {lab_pin.sym} 2020 -40 0 0 {name=l6_7 lab=hold4}
C {lab_pin.sym} 2020 -20 0 0 {name=l6_8 lab=clear}
C {lab_pin.sym} 2020 0 0 0 {name=l6_9 lab=hit4}
C {pixel.sym} 2240 0 0 0 {name=x5}
C {lab_pin.sym} 2140 -60 0 1 {name=l7_0 lab=vdd}
C {lab_pin.sym} 2140 -40 0 1 {name=l7_1 lab=vss}
C {lab_pin.sym} 2140 -20 0 1 {name=l7_2 lab=vex}
C {lab_pin.sym} 2140 0 0 1 {name=l7_3 lab=anode5}
C {lab_pin.sym} 2140 20 0 1 {name=l7_4 lab=anode5}
C {lab_pin.sym} 2140 40 0 1 {name=l7_5 lab=bias}
C {lab_pin.sym} 2340 -60 0 0 {name=l7_6 lab=sink_on5}
C {lab_pin.sym} 2340 -40 0 0 {name=l7_7 lab=hold5}
C {lab_pin.sym} 2340 -20 0 0 {name=l7_8 lab=clear}
C {lab_pin.sym} 2340 0 0 0 {name=l7_9 lab=hit5}
C {pixel.sym} 2560 0 0 0 {name=x6}
C {lab_pin.sym} 2460 -60 0 1 {name=l8_0 lab=vdd}
C {lab_pin.sym} 2460 -40 0 1 {name=l8_1 lab=vss}
C {lab_pin.sym} 2460 -20 0 1 {name=l8_2 lab=vex}
C {lab_pin.sym} 2460 0 0 1 {name=l8_3 lab=anode6}
C {lab_pin.sym} 2460 20 0 1 {name=l8_4 lab=anode6}
C {lab_pin.sym} 2460 40 0 1 {name=l8_5 lab=bias}
C {lab_pin.sym} 2660 -60 0 0 {name=l8_6 lab=sink_on6}
C {lab_pin.sym} 2660 -40 0 0 {name=l8_7 lab=hold6}
C {lab_pin.sym} 2660 -20 0 0 {name=l8_8 lab=clear}
C {lab_pin.sym} 2660 0 0 0 {name=l8_9 lab=hit6}
C {pixel.sym} 2880 0 0 0 {name=x7}
C {lab_pin.sym} 2780 -60 0 1 {name=l9_0 lab=vdd}
C {lab_pin.sym} 2780 -40 0 1 {name=l9_1 lab=vss}
C {lab_pin.sym} 2780 -20 0 1 {name=l9_2 lab=vex}
C {lab_pin.sym} 2780 0 0 1 {name=l9_3 lab=anode7}
C {lab_pin.sym} 2780 20 0 1 {name=l9_4 lab=anode7}
C {lab_pin.sym} 2780 40 0 1 {name=l9_5 lab=bias}
C {lab_pin.sym} 2980 -60 0 0 {name=l9_6 lab=sink_on7}
C {lab_pin.sym} 2980 -40 0 0 {name=l9_7 lab=hold7}
C {lab_pin.sym} 2980 -20 0 0 {name=l9_8 lab=clear}
C {lab_pin.sym} 2980 0 0 0 {name=l9_9 lab=hit7}
C {pixel.sym} 3200 0 0 0 {name=xend_right}
C {lab_pin.sym} 3100 -60 0 1 {name=l10_0 lab=vdd}
C {lab_pin.sym} 3100 -40 0 1 {name=l10_1 lab=vss}
C {lab_pin.sym} 3100 -20 0 1 {name=l10_2 lab=vex}
C {lab_pin.sym} 3100 0 0 1 {name=l10_3 lab=vex}
C {lab_pin.sym} 3100 20 0 1 {name=l10_4 lab=vex}
C {lab_pin.sym} 3100 40 0 1 {name=l10_5 lab=bias}
C {lab_pin.sym} 3300 -60 0 0 {name=l10_6 lab=vss}
C {lab_pin.sym} 3300 -40 0 0 {name=l10_7 lab=vdd}
C {lab_pin.sym} 3300 -20 0 0 {name=l10_8 lab=clear}
C {lab_pin.sym} 3300 0 0 0 {name=l10_9 lab=hit_end_right}
