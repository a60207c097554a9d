* typical calibrated codes of the column, at which pixel_match and the stack testbench run
* The column testbench prints its own code less the listed one (listed_code row at typical), so a
* change that moves the calibration fails in CI until these are brought up to date.
.param calibrated_code={vex > 1.5 ? 81 : 28}

* sink current at that code, on the line through the dac testbench's currents at codes 0 and 127
* (9.48 and 51.67 uA, typical, extracted array)
.param calibrated_current={9.48u + calibrated_code*(51.67u - 9.48u)/127}
