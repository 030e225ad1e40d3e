.include attenuator.spice
.include sample_hold.spice
.include preamp.spice
.include latch.spice

.subckt core rail vth sh shb lat pbias cmp vddq vss
xatt rail a vss attenuator
xsh a held sh shb vddq vss sample_hold
xpre held vth outp outn pbias vddq vss preamp
xlat outp outn lat cmp vddq vss latch

* WIRE LOADS
* Estimated wire loads until the core is drawn
xwire_a a vss cparasitic c=2f
xwire_held held vss cparasitic c=2f
.ends core
