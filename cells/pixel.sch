v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p_vex lab=vex}
C {iopin.sym} -400 -140 0 0 {name=p_anode lab=anode}
C {iopin.sym} -400 -120 0 0 {name=p_dummy lab=dummy}
C {iopin.sym} -400 -100 0 0 {name=p_bias lab=bias}
C {ipin.sym} -400 -80 0 0 {name=p_sink_on lab=sink_on}
C {ipin.sym} -400 -60 0 0 {name=p_hold lab=hold}
C {ipin.sym} -400 -40 0 0 {name=p_clear lab=clear}
C {opin.sym} -400 -20 0 0 {name=p_hit lab=hit}
T {recharge sink} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=anode}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=sink_gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {sink: the master diode device, W L = 16 um2 keeps the kick small} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=bias}
C {lab_pin.sym} 240 0 0 1 {name=l6 lab=sink_on}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=sink_gate}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {pass: no dc current, minimum size} 220 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=sink_gate}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=sink_off}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {pull-down: holds a masked sink off} 480 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 760 0 0 1 {name=l14 lab=sink_on}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=sink_off}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {local inverter, static only} 740 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=sink_off}
C {lab_pin.sym} 1020 0 0 1 {name=l18 lab=sink_on}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {local inverter, static only} 1000 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M6 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l22 lab=dummy}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
T {dummy: the comparator input device, its channel off as between strobes} 1260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M41 l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 1540 0 0 1 {name=l202 lab=dummy}
C {lab_pin.sym} 1580 30 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l204 lab=vdd}
T {dummy: the comparator kick-cancel device} 1520 50 0 0 0.15 0.15 {}
T {mask switch} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M7 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vex}
C {lab_pin.sym} -20 260 0 1 {name=l26 lab=hold}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=anode}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {switch n: drop under 0.2% of vex at 17 uA} -40 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 260 0 0 {name=M8 l=0.45u w=84u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l29 lab=vex}
C {lab_pin.sym} 240 260 0 1 {name=l30 lab=hold_n}
C {lab_pin.sym} 280 290 0 1 {name=l31 lab=anode}
C {lab_pin.sym} 280 260 0 1 {name=l32 lab=vex}
T {switch p: drop under 0.2% of vex at 35 uA, body on vex} 220 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=M39 l=0.45u w=50u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l33 lab=anode}
C {lab_pin.sym} 500 260 0 1 {name=l34 lab=hold}
C {lab_pin.sym} 540 290 0 1 {name=l35 lab=anode}
C {lab_pin.sym} 540 260 0 1 {name=l36 lab=vex}
T {compensation p: takes back the switch channel charge} 480 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 260 0 0 {name=M40 l=0.45u w=8.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l37 lab=anode}
C {lab_pin.sym} 760 260 0 1 {name=l38 lab=hold_n}
C {lab_pin.sym} 800 290 0 1 {name=l39 lab=anode}
C {lab_pin.sym} 800 260 0 1 {name=l40 lab=vss}
T {compensation n: trimmed with M39 for a level release at both vex} 740 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 260 0 0 {name=M9 l=0.45u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1020 260 0 1 {name=l42 lab=hold}
C {lab_pin.sym} 1060 290 0 1 {name=l43 lab=hold_n}
C {lab_pin.sym} 1060 260 0 1 {name=l44 lab=vdd}
T {hold_n rises while hold falls, so the gate edges cancel} 1000 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 260 0 0 {name=M10 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 230 0 1 {name=l45 lab=hold_n}
C {lab_pin.sym} 1280 260 0 1 {name=l46 lab=hold}
C {lab_pin.sym} 1320 290 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 260 0 1 {name=l48 lab=vss}
T {half the pull-up, falling edge not critical} 1260 310 0 0 0.15 0.15 {}
T {anode sense, restoring inverters} 0 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=M11 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=sense_n}
C {lab_pin.sym} -20 520 0 1 {name=l50 lab=anode}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
T {strong n against a weak p: trip 0.58 to 0.76 V} -40 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 520 0 0 {name=M12 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l53 lab=pull_up}
C {lab_pin.sym} 240 520 0 1 {name=l54 lab=anode}
C {lab_pin.sym} 280 550 0 1 {name=l55 lab=sense_n}
C {lab_pin.sym} 280 520 0 1 {name=l56 lab=vdd}
T {weak p: sense_n rises through vdd/2 4.3 to 6.4 ns after the anode falls through the trip (pixel testbench, extracted tile)} 220 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=M13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 500 520 0 1 {name=l58 lab=sense_n}
C {lab_pin.sym} 540 550 0 1 {name=l59 lab=sense}
C {lab_pin.sym} 540 520 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 520 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 490 0 1 {name=l61 lab=sense}
C {lab_pin.sym} 760 520 0 1 {name=l62 lab=sense_n}
C {lab_pin.sym} 800 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 800 520 0 1 {name=l64 lab=vss}
T {wide n: a low threshold for the slow rise of sense_n} 740 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 520 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 520 0 1 {name=l66 lab=sense}
C {lab_pin.sym} 1060 550 0 1 {name=l67 lab=sense_b}
C {lab_pin.sym} 1060 520 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 520 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 490 0 1 {name=l69 lab=sense_b}
C {lab_pin.sym} 1280 520 0 1 {name=l70 lab=sense}
C {lab_pin.sym} 1320 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 520 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 520 0 0 {name=M42 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 490 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 1540 520 0 1 {name=l206 lab=hold}
C {lab_pin.sym} 1580 550 0 1 {name=l207 lab=pull_up}
C {lab_pin.sym} 1580 520 0 1 {name=l208 lab=vdd}
T {switch: no sense current while masked, eleven times M12} 1520 570 0 0 0.15 0.15 {}
T {clear: nor of hold and clear, minimum size} 0 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=M17 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 780 0 1 {name=l74 lab=hold}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=nor_mid}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 780 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 1 {name=l77 lab=nor_mid}
C {lab_pin.sym} 240 780 0 1 {name=l78 lab=clear}
C {lab_pin.sym} 280 810 0 1 {name=l79 lab=rst_n}
C {lab_pin.sym} 280 780 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 780 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l81 lab=rst_n}
C {lab_pin.sym} 500 780 0 1 {name=l82 lab=hold}
C {lab_pin.sym} 540 810 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 540 780 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 780 0 0 {name=M20 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 750 0 1 {name=l85 lab=rst_n}
C {lab_pin.sym} 760 780 0 1 {name=l86 lab=clear}
C {lab_pin.sym} 800 810 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 800 780 0 1 {name=l88 lab=vss}
T {master latch, set while sense is low, minimum size} 0 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -20 1040 0 1 {name=l90 lab=rst_n}
C {lab_pin.sym} 20 1070 0 1 {name=l91 lab=master_n}
C {lab_pin.sym} 20 1040 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1040 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1010 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 240 1040 0 1 {name=l94 lab=sense_b}
C {lab_pin.sym} 280 1070 0 1 {name=l95 lab=master_mid}
C {lab_pin.sym} 280 1040 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1040 0 0 {name=M23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l97 lab=master_mid}
C {lab_pin.sym} 500 1040 0 1 {name=l98 lab=master}
C {lab_pin.sym} 540 1070 0 1 {name=l99 lab=master_n}
C {lab_pin.sym} 540 1040 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1040 0 0 {name=M24 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1010 0 1 {name=l101 lab=master_n}
C {lab_pin.sym} 760 1040 0 1 {name=l102 lab=rst_n}
C {lab_pin.sym} 800 1070 0 1 {name=l103 lab=master_low}
C {lab_pin.sym} 800 1040 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1040 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l105 lab=master_low}
C {lab_pin.sym} 1020 1040 0 1 {name=l106 lab=sense_b}
C {lab_pin.sym} 1060 1070 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1060 1040 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1040 0 0 {name=M26 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1010 0 1 {name=l109 lab=master_low}
C {lab_pin.sym} 1280 1040 0 1 {name=l110 lab=master}
C {lab_pin.sym} 1320 1070 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1320 1040 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1040 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1540 1040 0 1 {name=l114 lab=master_n}
C {lab_pin.sym} 1580 1070 0 1 {name=l115 lab=master}
C {lab_pin.sym} 1580 1040 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1040 0 0 {name=M28 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1010 0 1 {name=l117 lab=master}
C {lab_pin.sym} 1800 1040 0 1 {name=l118 lab=master_n}
C {lab_pin.sym} 1840 1070 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1840 1040 0 1 {name=l120 lab=vss}
T {slave latch, set by sense and master, minimum size} 0 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1300 0 1 {name=l122 lab=rst_n}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=slave_n}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1300 0 0 {name=M30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1270 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 240 1300 0 1 {name=l126 lab=sense}
C {lab_pin.sym} 280 1330 0 1 {name=l127 lab=slave_mid}
C {lab_pin.sym} 280 1300 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1300 0 0 {name=M31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 500 1300 0 1 {name=l130 lab=master}
C {lab_pin.sym} 540 1330 0 1 {name=l131 lab=slave_mid}
C {lab_pin.sym} 540 1300 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1300 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1270 0 1 {name=l133 lab=slave_mid}
C {lab_pin.sym} 760 1300 0 1 {name=l134 lab=hit}
C {lab_pin.sym} 800 1330 0 1 {name=l135 lab=slave_n}
C {lab_pin.sym} 800 1300 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1300 0 0 {name=M33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l137 lab=slave_n}
C {lab_pin.sym} 1020 1300 0 1 {name=l138 lab=rst_n}
C {lab_pin.sym} 1060 1330 0 1 {name=l139 lab=slave_low}
C {lab_pin.sym} 1060 1300 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1300 0 0 {name=M34 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 1 {name=l141 lab=slave_low}
C {lab_pin.sym} 1280 1300 0 1 {name=l142 lab=sense}
C {lab_pin.sym} 1320 1330 0 1 {name=l143 lab=slave_and}
C {lab_pin.sym} 1320 1300 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1300 0 0 {name=M35 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l145 lab=slave_and}
C {lab_pin.sym} 1540 1300 0 1 {name=l146 lab=master}
C {lab_pin.sym} 1580 1330 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1580 1300 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1300 0 0 {name=M36 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1270 0 1 {name=l149 lab=slave_low}
C {lab_pin.sym} 1800 1300 0 1 {name=l150 lab=hit}
C {lab_pin.sym} 1840 1330 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1840 1300 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1300 0 0 {name=M37 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2060 1300 0 1 {name=l154 lab=slave_n}
C {lab_pin.sym} 2100 1330 0 1 {name=l155 lab=hit}
C {lab_pin.sym} 2100 1300 0 1 {name=l156 lab=vdd}
T {output: drives level_down and its wiring} 2040 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1300 0 0 {name=M38 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1270 0 1 {name=l157 lab=hit}
C {lab_pin.sym} 2320 1300 0 1 {name=l158 lab=slave_n}
C {lab_pin.sym} 2360 1330 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2360 1300 0 1 {name=l160 lab=vss}
