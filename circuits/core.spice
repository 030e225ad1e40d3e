.include attenuator.spice
.include sample_hold.spice
.include preamp.spice
.include latch.spice

.subckt core rail vth sh shb lat pbias cmp vddq vss
xatt rail a vss attenuator
xsh a held sh shb vddq vss sample_hold
xpre held vth outp outn sh pbias vddq vss preamp
xlat outp outn lat cmp vddq vss latch
.ends core
