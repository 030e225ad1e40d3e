.subckt preamp inp inn outp outn sh pbias vddq vss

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

* LOADS
* The sinks take half of each branch, so 22 kohm holds the common mode of
* 11 kohm alone and doubles the gain. The bias is PTAT, so the common mode
* runs from 0.16 V (slow and cold) to 0.33 V (fast and hot), where the pair
* keeps 47 mV of Vsd above Vdsat at vcm 0.2 V.
* Each load is two 85 um units in series, which the layout interleaves. The
* extra pair of heads adds 35 ohm, 0.16 percent.
xload1a outn load1 vss rppd w=2u l=85u  ; 22 kohm in all, 2 um wide for matching
xload1b load1 vss vss rppd w=2u l=85u
xload2a outp load2 vss rppd w=2u l=85u
xload2b load2 vss vss rppd w=2u l=85u

* SINKS
xsink_ref nbias pbias vddq vddq sg13_lv_pmos w=8u l=1u  ; one more copy of the reference, 10 uA
xsink_diode nbias nbias vss vss sg13_lv_nmos w=16u l=4u ng=2  ; 64 um2, the sink mismatch adds 0.4 mV at the input
xsink1 outn nbias vss vss sg13_lv_nmos w=16u l=4u ng=2
xsink2 outp nbias vss vss sg13_lv_nmos w=16u l=4u ng=2

* NEUTRALIZATION
* Once the equalizer opens, the outputs swing by the gain times held minus
* vth, and the pair's gate-drain capacitance carries that back onto held.
* Each input couples to the opposite output, which cancels most of it.
* Without them a 100 mV overdrive moved held by 4 to 5.6 mV before the latch
* edge. What is left differs with the sign of held minus vth, so no size
* cancels both. With 2.6 um units, held 100 mV below vth is pulled by 0 to
* +2.4 mV and held 100 mV above it by +1.3 to +1.5 mV (extracted core).
xneutp inp outp cap_cmim w=2.6u l=2.6u  ; about 11 fF
xneutn inn outn cap_cmim w=2.6u l=2.6u

* EQUALIZER
* Shorts the outputs while the S/H tracks and opens with the sample, so the
* latch edge sees held minus vth integrated from zero and none of the track
* history. It also keeps the pair's Miller capacitance off node a in track.
* Two mirrored halves, so that sh couples equally to both outputs.
xeq1 outp sh outn vss sg13_lv_nmos w=1u l=0.13u
xeq2 outn sh outp vss sg13_lv_nmos w=1u l=0.13u

.ends preamp
