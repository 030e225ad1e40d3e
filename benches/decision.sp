comparator decision time at 5 mV either side of the trip point

.param tap=32

* SUPPLIES
vdd vddq 0 {vdd}
vss vss 0 0
vpd pd_src 0 0
rpd pd_src pd 2k

* CLOCK
* 50 MHz through 50 ohm, rising at 0 and falling at 10 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50

* RAIL
* 4 vcm puts the held node near vcm through the attenuator.
vrail rail_src 0 {4*vcm}
rrail rail_src rail 10

* THRESHOLD
* The string keeps its bench span and is shifted so that the selected tap
* sits at vcm. reflo and refhi ride together on a source that in cycle k sits
* at sbase + k sstep, plus tamp with a sign that alternates. Both change
* 0.5 ns after the rising clk edge, while the S/H tracks.
.param vbase={vcm - tap * (vrefhi - vreflo) / 64}
.param sbase=-14e-3
.param sstep=2e-3
.param tamp=0
vtoggle stim_b 0 pulse({-tamp} {tamp} 20.5n 100p 100p 19.9n 40n)
bstair stair stim_b v = {sbase} + {sstep} * max(0, floor((time - 20.5n) / 20n)
+ + min(1, ((time - 20.5n) / 20n - floor((time - 20.5n) / 20n)) * 200))
vreflo reflo_src stair {vbase}
rreflo reflo_src reflo 10
vrefhi refhi_src stair {vbase + vrefhi - vreflo}
rrefhi refhi_src refhi 10

* TAP LINES
.include circuits/dac_lines.spice

.include circuits/sampler.spice
xdut rail reflo refhi clk pd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55
+ tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ cmp vddq vss sampler

* The bias has a zero-current state and the latch is evaluating at t = 0,
* so both are steered to a settled state.
.nodeset v(xdut.pbias)={vdd - 0.55} v(xdut.xbias.nref)=0.2
.nodeset v(xdut.xcore.xlat_outa)=0 v(xdut.xcore.xlat_outb)={vdd}
.nodeset v(xdut.xcore.xlat_q)={vdd} v(xdut.xcore.xlat_qb)=0

.control
* The row's overdrive. The datasheet's plot script replaces this line.
set overdrive = 5e-3
save v(cmp) v(xdut.lat) v(vddq) v(rail_src) v(xdut.xcore.held) v(xdut.vth) v(xdut.pbias)
set fail = 0

* TRIP SEARCH
* A coarse staircase of 2 mV around vcm, then a fine one of 0.25 mV around
* the coarse result. Cycle 0 settles, and the first cycle with cmp low has
* vth above the trip point while the cycle before has it below. Levels are
* taken from vcm. Results are kept in variables because every tran starts a
* new plot, and each tran is timed before the next reset clears its count.
foreach stage 0 1
  if $stage = 0
    tran 20p 280n
    rusage time
    let value = 0.5 * v(vddq)[0]
    set half = $&value
    let value = v(rail_src)[0] / 4
    set vcm = $&value
    let headroom = v(vddq)[0] - v(xdut.pbias)[0]
    if headroom lt 0.3
      set fail = 1
    end
    set start = -14e-3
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
    rusage time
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

  * held is read 100 ps before lat rises in the flip cycle
  let tk = flip * 20e-9 + 5e-9
  let tlat = -1
  meas tran tlat when v(xdut.lat)=$half rise=1 td=$&tk
  if tlat lt 0
    set fail = 1
  end
  let tk = tlat - 100e-12
  let value = -1
  meas tran value find v(xdut.xcore.held) at=$&tk
  if value lt 0
    set fail = 1
  end
  set held = $&value

  * vth at the trip point is read from the string, settled before the sample
  * in the flip cycle and the cycle before it
  let tk = flip * 20e-9 + 9.9e-9
  let above = -1
  meas tran above find v(xdut.vth) at=$&tk
  let tk = tk - 20e-9
  let below = -1
  meas tran below find v(xdut.vth) at=$&tk
  if above lt 0
    set fail = 1
  end
  if below lt 0
    set fail = 1
  end
  let value = 0.5 * (above + below)
  set vth_trip = $&value
end

* TOGGLE
* Cycles 0 and 1 settle. Even cycles put vth the overdrive below the trip
* point, so cmp must be high, and odd cycles the overdrive above it.
alterparam sbase=$trip
alterparam sstep=0
alterparam tamp=$overdrive
reset
tran 20p 200n
rusage time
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
  meas tran delay trig v(xdut.lat) val=$half rise=1 td=$&tstart targ v(cmp) val=$half cross=1 td=$&tstart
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
  let trip_mv = ($vcm + $trip) * 1e3
  let held_mv = $held * 1e3
  echo "decision_ns = $&decision_ns"
  echo "trip_mv = $&trip_mv"
  echo "held_mv = $&held_mv"
  let trip_offset_mv = ($vth_trip - $held) * 1e3
  echo "trip_offset_mv = $&trip_offset_mv"
else
  echo "decision: bias off, or no valid trip point or toggle, figure withheld"
end
.endc

.end
