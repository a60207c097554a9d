level_up from a kit 1.2 V buffer into 0.1 pF, returned by level_down into a kit buffer


* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vdrive vdd_drive 0 {vdd_logic}
vtest vdd_test 0 {vdd}
vlogic_test vdd_logic_test 0 {vdd_logic}

* stimulus through a kit buffer
vstim stim 0 pulse(0 {vdd_logic} 5n 0.1n 0.1n 20n 40n)
xdrive in stim vdd_drive 0 sg13g2_buf_1

x1 vdd vdd_logic 0 in out out_b level_up
* 0.1 pF stands for the column's 3.3 V wiring and gates on each output
cout out 0 0.1p
coutb out_b 0 0.1p

x2 vdd_logic 0 out back level_down
xload back_buf back vdd_drive 0 sg13g2_buf_1
* wiring and the next gate
cback back_buf 0 5f

* static contention
* ngspice names a subcircuit's inner nets x3.n1 and so on, so these sources hold the latch nodes of
* two spare cells, and the pull-down and keeper are compared with their own mismatch draws.
x3 vdd_test vdd_logic_test 0 vdd_logic_test spare3 spare3_b level_up
x4 vdd_test vdd_logic_test 0 0 spare4 spare4_b level_up
vforce3a x3.n1 0 {vdd/2}
vforce3b x3.n2 0 0
vforce4a x4.n2 0 {vdd/2}
vforce4b x4.n1 0 0

.save v(in) v(out) v(back) i(vdd) i(vlogic)
.save @n.x3.xm3.nsg13_hv_nmos[ids] @n.x3.xm5.nsg13_hv_pmos[ids] @n.x4.xm4.nsg13_hv_nmos[ids] @n.x4.xm6.nsg13_hv_pmos[ids]
.options method=gear reltol=1e-4
.tran 5p 46n

* delays
.meas tran rise_delay trig v(in) val={vdd_logic/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran fall_delay trig v(in) val={vdd_logic/2} fall=1 targ v(out) val={vdd/2} fall=1
.meas tran down_rise_delay trig v(out) val={vdd/2} fall=1 targ v(back) val={vdd_logic/2} rise=1
.meas tran down_fall_delay trig v(out) val={vdd/2} rise=1 targ v(back) val={vdd_logic/2} fall=1

* pull-down against keeper at mid-rail
.meas tran pull_rise find @n.x3.xm3.nsg13_hv_nmos[ids] at=20n
.meas tran keep_rise find @n.x3.xm5.nsg13_hv_pmos[ids] at=20n
.meas tran pull_fall find @n.x4.xm4.nsg13_hv_nmos[ids] at=20n
.meas tran keep_fall find @n.x4.xm6.nsg13_hv_pmos[ids] at=20n

* settled levels and static current
.meas tran out_high find v(out) at=24n
.meas tran out_low find v(out) at=45n
.meas tran back_low find v(back) at=24n
.meas tran back_high find v(back) at=45n
.meas tran i_high avg i(vdd) from=20n to=24n
.meas tran il_high avg i(vlogic) from=20n to=24n
.meas tran i_low avg i(vdd) from=41n to=45n
.meas tran il_low avg i(vlogic) from=41n to=45n

* figures
.meas tran rise_ns param='rise_delay*1e9'
.meas tran fall_ns param='fall_delay*1e9'
.meas tran down_rise_ns param='down_rise_delay*1e9'
.meas tran down_fall_ns param='down_fall_delay*1e9'
.meas tran ratio_rise param='abs(pull_rise/keep_rise)'
.meas tran ratio_fall param='abs(pull_fall/keep_fall)'
.meas tran ratio_min param='min(ratio_rise, ratio_fall)'
.meas tran static_high_na param='-(i_high+il_high)*1e9'
.meas tran static_low_na param='-(i_low+il_low)*1e9'
.meas tran switched param='(out_high > 0.9*vdd) * (out_low < 0.1*vdd) * (back_low < 0.1*vdd_logic) * (back_high > 0.9*vdd_logic)'

.end
