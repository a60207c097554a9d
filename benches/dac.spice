dac testbench: recharge current, bias settling after the search's code steps, supply current

vvdd vdd 0 {vdd}
iiref vdd iref 2.5u

* codes 0 64 96 80 63 64 78 79 78 127, one a hold, 1 ns edges
* every code is within 0.006 LSB of its settled current 0.59 us after its edge
.param hold=0.75u
.csparam step={hold}
vc0 c0 0 pwl(0 0 {4*hold} 0 {4*hold + 1n} {vdd} {5*hold} {vdd} {5*hold + 1n} 0 {7*hold} 0 {7*hold + 1n} {vdd} {8*hold} {vdd} {8*hold + 1n} 0 {9*hold} 0 {9*hold + 1n} {vdd})
vc1 c1 0 pwl(0 0 {4*hold} 0 {4*hold + 1n} {vdd} {5*hold} {vdd} {5*hold + 1n} 0 {6*hold} 0 {6*hold + 1n} {vdd})
vc2 c2 0 pwl(0 0 {4*hold} 0 {4*hold + 1n} {vdd} {5*hold} {vdd} {5*hold + 1n} 0 {6*hold} 0 {6*hold + 1n} {vdd})
vc3 c3 0 pwl(0 0 {4*hold} 0 {4*hold + 1n} {vdd} {5*hold} {vdd} {5*hold + 1n} 0 {6*hold} 0 {6*hold + 1n} {vdd})
vc4 c4 0 pwl(0 0 {3*hold} 0 {3*hold + 1n} {vdd} {5*hold} {vdd} {5*hold + 1n} 0 {9*hold} 0 {9*hold + 1n} {vdd})
vc5 c5 0 pwl(0 0 {2*hold} 0 {2*hold + 1n} {vdd} {3*hold} {vdd} {3*hold + 1n} 0 {4*hold} 0 {4*hold + 1n} {vdd} {5*hold} {vdd} {5*hold + 1n} 0 {9*hold} 0 {9*hold + 1n} {vdd})
vc6 c6 0 pwl(0 0 {hold} 0 {hold + 1n} {vdd} {4*hold} {vdd} {4*hold + 1n} 0 {5*hold} 0 {5*hold + 1n} {vdd})
rc0 c0 code0 2k
rc1 c1 code1 2k
rc2 c2 code2 2k
rc3 c3 code3 2k
rc4 c4 code4 2k
rc5 c5 code5 2k
rc6 c6 code6 2k

x1 vdd 0 iref code0 code1 code2 code3 code4 code5 code6 bias dac

* nine pixel sinks and the bias wiring
* the sink under test has its drain at 1.0 V, near the master diode's own drain voltage
vsink drain 0 0.5
vsink1 drain1 0 1.0
xs1 drain1 bias 0 0 sg13_hv_nmos w=8u l=2u ng=2
xs2 drain bias 0 0 sg13_hv_nmos w=8u l=2u ng=2
xs3 drain bias 0 0 sg13_hv_nmos w=8u l=2u ng=2
xs4 drain bias 0 0 sg13_hv_nmos w=8u l=2u ng=2
xs5 drain bias 0 0 sg13_hv_nmos w=8u l=2u ng=2
xs6 drain bias 0 0 sg13_hv_nmos w=8u l=2u ng=2
xs7 drain bias 0 0 sg13_hv_nmos w=8u l=2u ng=2
xs8 drain bias 0 0 sg13_hv_nmos w=8u l=2u ng=2
xs9 drain bias 0 0 sg13_hv_nmos w=8u l=2u ng=2
cwire bias 0 0.2p

* a 2 ns step cap moves the 60 ns errors by at most 0.02 LSB against a 1 ns cap, at a third of the run time
.options method=gear reltol=1e-4
.tran 1n {10*hold} 0 2n
.save v(bias) i(vsink1) i(vvdd)

* settled sink current at the end of every code
.meas tran end0 find i(vsink1) at={hold - 10n}
.meas tran end1 find i(vsink1) at={2*hold - 10n}
.meas tran end2 find i(vsink1) at={3*hold - 10n}
.meas tran end3 find i(vsink1) at={4*hold - 10n}
.meas tran end4 find i(vsink1) at={5*hold - 10n}
.meas tran end5 find i(vsink1) at={6*hold - 10n}
.meas tran end6 find i(vsink1) at={7*hold - 10n}
.meas tran end7 find i(vsink1) at={8*hold - 10n}
.meas tran end8 find i(vsink1) at={9*hold - 10n}
.meas tran end9 find i(vsink1) at={10*hold - 10n}
.meas tran recharge_code0_ua param='-1e6*end0'
.meas tran recharge_code78_ua param='-1e6*end6'
.meas tran recharge_code127_ua param='-1e6*end9'
.meas tran lsb_ua param='(end0-end9)*1e6/127'

* error after each step in lsb at 60, 120 and 180 ns after the code edge, and its largest size in between
.meas tran at0_64_60 find i(vsink1) at={hold + 60n}
.meas tran error_0_64_60ns_lsb param='127*(at0_64_60-end1)/(end9-end0)'
.meas tran at0_64_120 find i(vsink1) at={hold + 120n}
.meas tran error_0_64_120ns_lsb param='127*(at0_64_120-end1)/(end9-end0)'
.meas tran at0_64_180 find i(vsink1) at={hold + 180n}
.meas tran error_0_64_180ns_lsb param='127*(at0_64_180-end1)/(end9-end0)'
.meas tran high0_64 max i(vsink1) from={hold + 60n} to={hold + 180n}
.meas tran low0_64 min i(vsink1) from={hold + 60n} to={hold + 180n}
.meas tran error_0_64_window_lsb param='127*max(abs(high0_64-end1),abs(low0_64-end1))/abs(end9-end0)'
.meas tran at64_96_60 find i(vsink1) at={2*hold + 60n}
.meas tran error_64_96_60ns_lsb param='127*(at64_96_60-end2)/(end9-end0)'
.meas tran at64_96_120 find i(vsink1) at={2*hold + 120n}
.meas tran error_64_96_120ns_lsb param='127*(at64_96_120-end2)/(end9-end0)'
.meas tran at64_96_180 find i(vsink1) at={2*hold + 180n}
.meas tran error_64_96_180ns_lsb param='127*(at64_96_180-end2)/(end9-end0)'
.meas tran high64_96 max i(vsink1) from={2*hold + 60n} to={2*hold + 180n}
.meas tran low64_96 min i(vsink1) from={2*hold + 60n} to={2*hold + 180n}
.meas tran error_64_96_window_lsb param='127*max(abs(high64_96-end2),abs(low64_96-end2))/abs(end9-end0)'
.meas tran at96_80_60 find i(vsink1) at={3*hold + 60n}
.meas tran error_96_80_60ns_lsb param='127*(at96_80_60-end3)/(end9-end0)'
.meas tran at96_80_120 find i(vsink1) at={3*hold + 120n}
.meas tran error_96_80_120ns_lsb param='127*(at96_80_120-end3)/(end9-end0)'
.meas tran at96_80_180 find i(vsink1) at={3*hold + 180n}
.meas tran error_96_80_180ns_lsb param='127*(at96_80_180-end3)/(end9-end0)'
.meas tran high96_80 max i(vsink1) from={3*hold + 60n} to={3*hold + 180n}
.meas tran low96_80 min i(vsink1) from={3*hold + 60n} to={3*hold + 180n}
.meas tran error_96_80_window_lsb param='127*max(abs(high96_80-end3),abs(low96_80-end3))/abs(end9-end0)'
.meas tran at63_64_60 find i(vsink1) at={5*hold + 60n}
.meas tran error_63_64_60ns_lsb param='127*(at63_64_60-end5)/(end9-end0)'
.meas tran at63_64_120 find i(vsink1) at={5*hold + 120n}
.meas tran error_63_64_120ns_lsb param='127*(at63_64_120-end5)/(end9-end0)'
.meas tran at63_64_180 find i(vsink1) at={5*hold + 180n}
.meas tran error_63_64_180ns_lsb param='127*(at63_64_180-end5)/(end9-end0)'
.meas tran high63_64 max i(vsink1) from={5*hold + 60n} to={5*hold + 180n}
.meas tran low63_64 min i(vsink1) from={5*hold + 60n} to={5*hold + 180n}
.meas tran error_63_64_window_lsb param='127*max(abs(high63_64-end5),abs(low63_64-end5))/abs(end9-end0)'
.meas tran at78_79_60 find i(vsink1) at={7*hold + 60n}
.meas tran error_78_79_60ns_lsb param='127*(at78_79_60-end7)/(end9-end0)'
.meas tran at78_79_120 find i(vsink1) at={7*hold + 120n}
.meas tran error_78_79_120ns_lsb param='127*(at78_79_120-end7)/(end9-end0)'
.meas tran at78_79_180 find i(vsink1) at={7*hold + 180n}
.meas tran error_78_79_180ns_lsb param='127*(at78_79_180-end7)/(end9-end0)'
.meas tran high78_79 max i(vsink1) from={7*hold + 60n} to={7*hold + 180n}
.meas tran low78_79 min i(vsink1) from={7*hold + 60n} to={7*hold + 180n}
.meas tran error_78_79_window_lsb param='127*max(abs(high78_79-end7),abs(low78_79-end7))/abs(end9-end0)'
.meas tran at79_78_60 find i(vsink1) at={8*hold + 60n}
.meas tran error_79_78_60ns_lsb param='127*(at79_78_60-end8)/(end9-end0)'
.meas tran at79_78_120 find i(vsink1) at={8*hold + 120n}
.meas tran error_79_78_120ns_lsb param='127*(at79_78_120-end8)/(end9-end0)'
.meas tran at79_78_180 find i(vsink1) at={8*hold + 180n}
.meas tran error_79_78_180ns_lsb param='127*(at79_78_180-end8)/(end9-end0)'
.meas tran high79_78 max i(vsink1) from={8*hold + 60n} to={8*hold + 180n}
.meas tran low79_78 min i(vsink1) from={8*hold + 60n} to={8*hold + 180n}
.meas tran error_79_78_window_lsb param='127*max(abs(high79_78-end8),abs(low79_78-end8))/abs(end9-end0)'

* supply current, iref included
.meas tran idd0 avg i(vvdd) from={hold - 210n} to={hold - 10n}
.meas tran idd6 avg i(vvdd) from={7*hold - 210n} to={7*hold - 10n}
.meas tran idd9 avg i(vvdd) from={10*hold - 210n} to={10*hold - 10n}
.meas tran idd_code0_ua param='-1e6*idd0'
.meas tran idd_code78_ua param='-1e6*idd6'
.meas tran idd_code127_ua param='-1e6*idd9'

* time constant of the 0 to 64 step. Its levels are measured, which a .meas level cannot take, so it is
* found here, and quit stops batch mode from running the deck twice.
.control
run
let first_end = step - 10n
let second_end = 2 * step - 10n
meas tran bias0 find v(bias) at=$&first_end
meas tran bias64 find v(bias) at=$&second_end
let low = bias0 + 0.1 * (bias64 - bias0)
let high = bias0 + 0.9 * (bias64 - bias0)
meas tran t10 when v(bias)=$&low cross=1 from=$&step to=$&second_end
meas tran t90 when v(bias)=$&high cross=1 from=$&step to=$&second_end
let tau_0_64_ns = (t90 - t10) * 1e9 / 2.197
echo "tau_0_64_ns = $&tau_0_64_ns"
quit
.endc

.end
