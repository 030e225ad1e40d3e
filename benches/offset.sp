comparator offset from a threshold staircase

* SUPPLIES
vdd vddq 0 {vdd}
vpd pd 0 0
vss vss 0 0

* CLOCK
* 50 MHz through 50 ohm, rising at 0 and falling at 10 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50

* RAIL
vrail rail_src 0 {vrail}
rrail rail_src rail 10

* THRESHOLD
* In cycle k the source sits at vrail/4 - 15.5 mV + k 0.5 mV, so cycles 1 to
* 61 span 15 mV either side. Each step lands 0.5 ns after the rising clk
* edge, while the S/H tracks.
.param sbase={vrail / 4 - 15.5e-3} sstep=0.5e-3
bstair stim 0 v = {sbase} + {sstep} * max(0, floor((time - 20.5n) / 20n)
+ + min(1, ((time - 20.5n) / 20n - floor((time - 20.5n) / 20n)) * 200))

* Middle tap of the string: 32 units of 294 ohm on either side in parallel,
* then one pass switch that is on.
xrtap stim tap_node vss rppd w=2u l=36u
xpass tap_node vddq vth vss sg13_lv_nmos w=2u l=0.13u

* DEVICES UNDER TEST
xcore rail vth sh shb lat pbias cmp vddq vss core
xbias pd pbias vddq vss bias
xclock clk pd sh shb lat vddq vss clockgen

* WIRE LOADS
* Estimated wire loads, as in the sampler
xwire_vth vth vss cparasitic c=20f
xwire_sh sh vss cparasitic c=5f
xwire_shb shb vss cparasitic c=5f
xwire_lat lat vss cparasitic c=5f
xwire_pbias pbias vss cparasitic c=10f
xwire_cmp cmp vss cparasitic c=5f

* The bias has a zero-current state and the latch is evaluating at t = 0,
* so both are steered to a settled state.
.nodeset v(pbias)={vdd - 0.55} v(xbias.nref)=0.2
.nodeset v(xcore.xlat.outa)=0 v(xcore.xlat.outb)={vdd}
.nodeset v(xcore.xlat.q)={vdd} v(xcore.xlat.qb)=0

.control
save v(cmp) v(lat) v(vth) v(xcore.held) v(vddq)
tran 100p 1240n
let half = 0.5 * v(vddq)[0]
let fail = 0

* FIRST FLIP
* cmp is high while held lies above vth. Cycle 0 settles, cycle 1 must be
* high and every cycle after the first low one must stay low.
let flip = -1
let k = 1
while k le 61
  let tk = k * 20e-9 + 19e-9
  let level = -1
  meas tran level find v(cmp) at=$&tk
  if level lt 0
    let fail = 1
  end
  if flip gt 0
    if level gt half
      let fail = 1
    end
  end
  if flip lt 0
    if level lt half
      let flip = k
    end
  end
  let k = k + 1
end
if flip lt 2
  let fail = 1
end

* OFFSET
* vth is read settled before the sample, held in hold just before lat rises.
if fail eq 0
  let tk = flip * 20e-9 + 9.9e-9
  let above = -1
  meas tran above find v(vth) at=$&tk
  let tk = tk - 20e-9
  let below = -1
  meas tran below find v(vth) at=$&tk
  let tk = flip * 20e-9 + 5e-9
  let tlat = -1
  meas tran tlat when v(lat)=$&half rise=1 td=$&tk
  let tk = tlat - 100e-12
  let held = -1
  meas tran held find v(xcore.held) at=$&tk
  if above lt 0
    let fail = 1
  end
  if below lt 0
    let fail = 1
  end
  if tlat lt 0
    let fail = 1
  end
  if held lt 0
    let fail = 1
  end
end

if fail eq 0
  let offset_mv = (0.5 * (above + below) - held) * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset: no single flip of cmp in the staircase, figure withheld"
end
rusage time
.endc

.end
