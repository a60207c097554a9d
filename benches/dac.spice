dac testbench: recharge current, supply current and bias settling over a code sequence

vvdd vdd 0 {vdd}
iiref vdd iref 2.5u

* code sequence 0 24 63 64 78 79 127, one code every 1.5 us
vc0 c0 0 pwl(0 0 3.0u 0 3.0002u {vdd} 4.5u {vdd} 4.5002u 0 7.5u 0 7.5002u {vdd})
vc1 c1 0 pwl(0 0 3.0u 0 3.0002u {vdd} 4.5u {vdd} 4.5002u 0 6.0u 0 6.0002u {vdd})
vc2 c2 0 pwl(0 0 3.0u 0 3.0002u {vdd} 4.5u {vdd} 4.5002u 0 6.0u 0 6.0002u {vdd})
vc3 c3 0 pwl(0 0 1.5u 0 1.5002u {vdd} 4.5u {vdd} 4.5002u 0 6.0u 0 6.0002u {vdd})
vc4 c4 0 pwl(0 0 1.5u 0 1.5002u {vdd} 4.5u {vdd} 4.5002u 0 9.0u 0 9.0002u {vdd})
vc5 c5 0 pwl(0 0 3.0u 0 3.0002u {vdd} 4.5u {vdd} 4.5002u 0 9.0u 0 9.0002u {vdd})
vc6 c6 0 pwl(0 0 4.5u 0 4.5002u {vdd})
rc0 c0 code0 2k
rc1 c1 code1 2k
rc2 c2 code2 2k
rc3 c3 code3 2k
rc4 c4 code4 2k
rc5 c5 code5 2k
rc6 c6 code6 2k

x1 vdd 0 iref code0 code1 code2 code3 code4 code5 code6 bias dac

* nine pixel sinks and the bias wiring
vsink drain 0 0.5
vsink1 drain1 0 0.5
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

.options method=gear reltol=1e-4
.tran 1n 10.5u
.save v(bias) i(vsink1) i(vvdd)

* sink current at the end of each code
.meas tran isink0 find i(vsink1) at=1.49u
.meas tran isink24 find i(vsink1) at=2.99u
.meas tran isink78 find i(vsink1) at=7.49u
.meas tran isink127 find i(vsink1) at=10.49u
.meas tran i_code0_ua param='-1e6*isink0'
.meas tran i_code24_ua param='-1e6*isink24'
.meas tran i_code78_ua param='-1e6*isink78'
.meas tran i_code127_ua param='-1e6*isink127'
.meas tran step_ua param='(isink0-isink127)*1e6/127'

* supply current, iref included
.meas tran idd0 avg i(vvdd) from=1.3u to=1.49u
.meas tran idd78 avg i(vvdd) from=7.3u to=7.49u
.meas tran idd127 avg i(vvdd) from=10.3u to=10.49u
.meas tran idd_code0_ua param='-1e6*idd0'
.meas tran idd_code78_ua param='-1e6*idd78'
.meas tran idd_code127_ua param='-1e6*idd127'

* time constant of a large step and settling to 1% of a small one. The band depends on measured levels, which a .meas level
* cannot take, so it is found here, and quit stops batch mode from running the deck twice.
.control
run
meas tran vb24 find v(bias) at=2.999u
meas tran vb63 find v(bias) at=4.499u
meas tran vb64 find v(bias) at=5.999u
meas tran vb78 find v(bias) at=7.499u
meas tran vb79 find v(bias) at=8.999u
let err64 = abs(v(bias) - vb64)
let band64 = 0.01 * abs(vb64 - vb63)
meas tran t64 when err64=$&band64 cross=last from=4.5u to=5.999u
let settle_63_64_ns = (t64 - 4.5u) * 1e9
let err79 = abs(v(bias) - vb79)
let band79 = 0.01 * abs(vb79 - vb78)
meas tran t79 when err79=$&band79 cross=last from=7.5u to=8.999u
let settle_78_79_ns = (t79 - 7.5u) * 1e9
let lo24 = vb24 + 0.1 * (vb63 - vb24)
let hi24 = vb24 + 0.9 * (vb63 - vb24)
meas tran t10 when v(bias)=$&lo24 cross=1 from=3.0u to=4.499u
meas tran t90 when v(bias)=$&hi24 cross=1 from=3.0u to=4.499u
let tau_24_63_ns = (t90 - t10) * 1e9 / 2.197
echo "tau_24_63_ns = $&tau_24_63_ns"
echo "settle_63_64_ns = $&settle_63_64_ns"
echo "settle_78_79_ns = $&settle_78_79_ns"
quit
.endc

.end
