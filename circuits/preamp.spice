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
xin2 outp inn tail tail sg13_lv_pmos w=24u l=0.35u ng=4  ; same, 60 mV of Vsd margin at vcm 0.2 V fast and hot

* LOADS
xload1 outn vss vss rppd w=2u l=115u  ; 15 kohm, 20 uA gives 0.3 V common mode
xload2 outp vss vss rppd w=2u l=115u  ; 15 kohm, 2 um wide for matching

* WIRE LOADS
xwire_outp outp vss cparasitic c=3f  ; estimated wire load to the latch
xwire_outn outn vss cparasitic c=3f  ; estimated wire load to the latch

.ends preamp
