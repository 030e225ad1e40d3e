comparator decision time at 5 mV either side of the trip point

* SUPPLIES
vdd vddq 0 {vdd}
vpd pd 0 0

* CLOCK
* 50 MHz through 50 ohm, rising at 0 and falling at 10 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50

* RAIL
* 4 vcm puts the held node near vcm through the attenuator.
vrail rail_src 0 {4*vcm}
rrail rail_src rail 10

* THRESHOLD
* In cycle k the source sits at sbase + k sstep, plus tamp with a sign that
* alternates. Both change 0.5 ns after the rising clk edge, while the S/H tracks.
.param sbase={vcm - 14e-3} sstep=2e-3 tamp=0
vtoggle stim_b 0 pulse({-tamp} {tamp} 20.5n 100p 100p 19.9n 40n)
bstair stim stim_b v = {sbase} + {sstep} * max(0, floor((time - 20.5n) / 20n)
+ + min(1, ((time - 20.5n) / 20n - floor((time - 20.5n) / 20n)) * 200))

* Middle tap of the string: 32 units of 294 ohm on either side in parallel,
* then one pass switch that is on.
xrtap stim tap_node vss rppd w=2u l=36u
xpass tap_node vddq vth vss sg13_lv_nmos w=2u l=0.13u
vss vss 0 0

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
save v(cmp) v(lat) v(vddq) v(rail_src) v(xcore.held)
set fail = 0

* TRIP SEARCH
* A coarse staircase of 2 mV around vcm, then a fine one of 0.25 mV around
* the coarse result. Cycle 0 settles, and the first cycle with cmp low has
* vth above the trip point while the cycle before has it below.
* Results are kept in variables because every tran starts a new plot.
foreach stage 0 1
  if $stage = 0
    tran 20p 280n
    let value = 0.5 * v(vddq)[0]
    set half = $&value
    let value = v(rail_src)[0] / 4 - 14e-3
    set start = $&value
    set step = 2e-3
    set levels = 13
  else
    let value = $trip - 1.5e-3
    set start = $&value
    set step = 0.25e-3
    set levels = 11
    alterparam sbase=$start
    alterparam sstep=$step
    reset
    tran 20p 240n
  end
  let flip = -1
  let k = 1
  while k le $levels
    let tk = k * 20e-9 + 19e-9
    let level = -1
    meas tran level find v(cmp) at=$&tk
    if level lt 0
      set fail = 1
    end
    if flip gt 0
      if level gt $half
        set fail = 1
      end
    end
    if flip lt 0
      if level lt $half
        let flip = k
      end
    end
    let k = k + 1
  end
  if flip lt 2
    set fail = 1
  end
  let value = $start + $step * (flip - 0.5)
  set trip = $&value
  let tk = flip * 20e-9 + 10.9e-9
  let value = -1
  meas tran value find v(xcore.held) at=$&tk
  if value lt 0
    set fail = 1
  end
  set held = $&value
end

* TOGGLE
* Cycles 0 and 1 settle. Even cycles put vth 5 mV below the trip point, so
* cmp must be high, and odd cycles 5 mV above it.
alterparam sbase=$trip
alterparam sstep=0
alterparam tamp=5e-3
reset
tran 20p 200n
let worst = -1
let k = 2
while k le 9
  let tk = k * 20e-9 + 19e-9
  let level = -1
  meas tran level find v(cmp) at=$&tk
  let expect = 1 - (k - 2 * floor(k / 2))
  if level lt 0
    set fail = 1
  end
  let high = level gt $half
  if high ne expect
    set fail = 1
  end
  let tstart = k * 20e-9 + 5e-9
  let delay = -1
  meas tran delay trig v(lat) val=$half rise=1 td=$&tstart targ v(cmp) val=$half cross=1 td=$&tstart
  if delay le 0
    set fail = 1
  end
  if delay gt 10e-9
    set fail = 1
  end
  if delay gt worst
    let worst = delay
  end
  let k = k + 1
end

if $fail = 0
  let decision_ns = worst * 1e9
  let trip_mv = $trip * 1e3
  let held_mv = $held * 1e3
  echo "decision_ns = $&decision_ns"
  echo "trip_mv = $&trip_mv"
  echo "held_mv = $&held_mv"
else
  echo "decision: no valid trip point or toggle, figure withheld"
end
rusage time
.endc

.end
