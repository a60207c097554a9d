* three nets and their couplings; anode carries 5 fF in all
.subckt tile anode bias vss
X0 anode g vss vss sg13_hv_nmos w=1u l=0.45u
Cw0 anode bias 0.5f
Cw1 anode vss 3.5e-15
Cw2 bias vss
+ 2f
C3 vss anode 1.0f
.ends
