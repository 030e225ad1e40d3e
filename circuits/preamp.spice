.subckt preamp inp inn outp outn pbias vddq vss

* TAIL
* Four copies of the bias reference device give 40 uA at its own current density.
xtail1 tail pbias vddq vddq sg13_lv_pmos w=8u l=1u  ; 10 uA, copy of the reference
xtail2 tail pbias vddq vddq sg13_lv_pmos w=8u l=1u  ; 10 uA
xtail3 tail pbias vddq vddq sg13_lv_pmos w=8u l=1u  ; 10 uA
xtail4 tail pbias vddq vddq sg13_lv_pmos w=8u l=1u  ; 10 uA

* INPUT PAIR
* Fingers stay at 6 um because wider fingers fall into a model bin with a 90 mV higher threshold.
xin1 outn inp tail tail sg13_lv_pmos w=24u l=0.35u ng=4  ; 8.4 um2 for 0.76 mV sigma, moderate inversion at 20 uA
xin2 outp inn tail tail sg13_lv_pmos w=24u l=0.35u ng=4  ; same

* NEUTRALIZATION
* Each input couples to the opposite output through a capacitor, to cancel the pair's Miller capacitance,
* which loads node a through the tracking switch and made the attenuator dip near 90 MHz.
xneutp inp outp cap_cmim w=3.5u l=3.5u  ; 19 fF, set by attenuator flatness, near twice the gate-drain overlap
xneutn inn outn cap_cmim w=3.5u l=3.5u  ; same, keeps the pair symmetric

* LOADS
* The bias current is PTAT, so the tail runs from 25 uA (slow and cold) to
* 67 uA (fast and hot). 11 kohm keeps the pair saturated at vcm 0.2 V when
* fast and hot, and the gain stays near 3.5 because gm tracks I/T.
xload1 outn vss vss rppd w=2u l=84u  ; 10.9 kohm, 0.22 V common mode at 40 uA
xload2 outp vss vss rppd w=2u l=84u  ; 2 um wide for matching

* WIRE LOADS
xwire_outp outp vss cparasitic c=3f  ; estimated wire load to the latch
xwire_outn outn vss cparasitic c=3f  ; estimated wire load to the latch

.ends preamp
