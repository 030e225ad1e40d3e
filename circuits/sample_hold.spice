.subckt sample_hold a held sh shb vddq vss

* SWITCH
* The NMOS carries the signal at 0.2 to 0.4 V. 8 um keeps Ron near 400 ohm at
* a = 0.3 V in slow_cold, and minimum length keeps the channel charge low.
xmn a sh held vss sg13_lv_nmos w=8u l=0.13u ng=2
xmp a shb held vddq sg13_lv_pmos w=2u l=0.13u ng=1   ; nearly off below 0.4 V, kept small

* DUMMY SWITCH
* Source and drain on held, driven by the opposite phases. The NMOS is 55
* percent of the switch rather than half. It is trimmed on the extracted
* core, where the wiring couples held to sh a little more than to shb, and
* shb lags sh by one inverter. At 45 percent the extracted pedestal sat near
* -4 mV at tt.
xdn held shb held vss sg13_lv_nmos w=4.4u l=0.13u ng=1
xdp held sh held vddq sg13_lv_pmos w=1u l=0.13u ng=1

* HOLD CAPACITOR
* Four 5.72 um units give 200 fF with their edges.
xch1 held vss cap_cmim w=5.72u l=5.72u
xch2 held vss cap_cmim w=5.72u l=5.72u
xch3 held vss cap_cmim w=5.72u l=5.72u
xch4 held vss cap_cmim w=5.72u l=5.72u

.ends sample_hold
