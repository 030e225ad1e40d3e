preamp gain and input pair headroom at one corner

.param vcm=0.2

* SUPPLIES AND BIAS
vdd vddq 0 {vdd}
vpd pd 0 0
xbias pd pbias vddq 0 bias
.nodeset v(pbias)={vdd - 0.55} v(xbias.nref)=0.2

* INPUTS
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5

* DEVICE UNDER TEST
* The latch loads the outputs in its reset state, as it does while the S/H tracks.
xpre inp inn outp outn 0 pbias vddq 0 preamp
xlat outp outn lat cmp vddq 0 latch
vlat lat 0 0

.control
op
let margin1 = (v(xpre.tail) - v(outn) - @n.xpre.xin1.nsg13_lv_pmos[vdss]) * 1e3
let margin2 = (v(xpre.tail) - v(outp) - @n.xpre.xin2.nsg13_lv_pmos[vdss]) * 1e3
let tail_ua = (@n.xpre.xin1.nsg13_lv_pmos[ids] + @n.xpre.xin2.nsg13_lv_pmos[ids]) * 1e6
let vocm_mv = 0.5 * (v(outp) + v(outn)) * 1e3
set margin1 = $&margin1 margin2 = $&margin2 tail_ua = $&tail_ua vocm_mv = $&vocm_mv
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
echo "gain = $&gain"
echo "vsd_margin_mv = $margin1"
echo "vsd_margin_mv = $margin2"
echo "tail_ua = $tail_ua"
echo "vocm_mv = $vocm_mv"
.endc

.end
