* bench spad model
* Passive quenching below a latching current of about 100 uA follows "Design and low
* temperature characterization of low noise single photon detector arrays for rare event
* search experiments with liquid noble gases", section 3.3. Breakdown is taken as 0 V, so
* the excess is the cathode-to-anode voltage.

.subckt spad cathode anode trigger
cj cathode anode 2p

* avalanche branch, 200 ohm with the switch
s1 cathode branch control 0 latch
d1 branch series ideal
* 1 fF gives the node between the open switch and the diode a charge of its own; without it a step
* near the end of an anode ramp could fail with timestep too small
cbranch branch series 1f
r1 series sense 199
vsense sense anode 0

* the switch holds while 1 kohm times the avalanche current stays above 0.1 V
bcontrol control 0 v=v(trigger)+1000*i(vsense)

* roff is 10 Tohm: at 10 Gohm the open switch drove up to 0.2 nA through the ideal diode of every
* dark spad, and two column runs stopped with a time step too small (slow_cold, vex 2.0 V, at
* 1.93 us; mismatch seed 4 at 0.47 us). Both ran through at 10 Tohm; the cause inside the solver
* was not found (doc/failures.rst)
.model latch sw(vt=0.5 vh=0.4 ron=1 roff=1e13)
* eg and xti are cleared because the steep diode otherwise fails the operating point at -40 C and 85 C
.model ideal d(is=1e-9 n=0.01 eg=0.01 xti=0)
.ends
