.subckt sample_hold a held sh shb vddq vss

* SWITCH
* The NMOS carries the signal at 0.2 to 0.4 V. Its resistance with node a at
* 0.4 V in slow_cold sets the attenuator's flatness with the rail at 1.6 V:
* 8 um left 1.24 dB there on the extracted core, 16 um leaves 0.27 dB.
* Minimum length keeps the channel charge per ohm low.
xmn a sh held vss sg13_lv_nmos w=16u l=0.13u ng=4
xmp a shb held vddq sg13_lv_pmos w=2u l=0.13u ng=1   ; nearly off below 0.4 V, kept small

* DUMMY SWITCH
* Source and drain on held, driven by the opposite phases, and exactly half
* the switch, because node a and held carry about the same capacitance (see
* C2 in the attenuator). Each 0.1 um of a finger moves the pedestal by about
* 0.7 mV at slow_cold and 1.1 mV at fast_hot.
xdn held shb held vss sg13_lv_nmos w=8u l=0.13u ng=2
xdp held sh held vddq sg13_lv_pmos w=1u l=0.13u ng=1

* HOLD CAPACITOR
* Four 5.72 um units give 200 fF with their edges.
xch1 held vss cap_cmim w=5.72u l=5.72u
xch2 held vss cap_cmim w=5.72u l=5.72u
xch3 held vss cap_cmim w=5.72u l=5.72u
xch4 held vss cap_cmim w=5.72u l=5.72u

.ends sample_hold
