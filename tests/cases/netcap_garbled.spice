* a capacitor whose value was cut off
Cw0 anode bias 0.5f
Cw1 anode vss 3.5e-1x5
