crest of a fast rail bounce recorded against the same crest from DC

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
* rail_dc plus a bounce at a multiple of the clock, so every sample lands on
* the same phase of the bounce. bounce_case picks the frequency and the
* centre of the bounce:
*   1  350 MHz on 1.2 V
*   2  400 MHz on 1.2 V
*   3  500 MHz on 1.2 V
*   4  500 MHz on 1.45 V
* bounce is 0 for the DC runs, and phase is set from the measured sampling
* instant.
.param bounce_case=3
.param fbounce={bounce_case < 1.5 ? 350e6 : (bounce_case < 2.5 ? 400e6 : 500e6)}
.param rail_centre={bounce_case > 3.5 ? 1.45 : 1.2}
.param rail_dc={rail_centre}
.param bounce=0
.param phase=90
vrail rail_src 0 sin({rail_dc} {bounce} {fbounce} 0 0 {phase})
rrail rail_src rail 10

* The control section reads the case from these nodes.
vfbounce fbounce 0 {fbounce}
vrail_centre rail_centre 0 {rail_centre}

* THRESHOLD STAIRCASE
* reflo and refhi ride on the staircase with the string's bench span, so the
* selected tap sits at sbase + k sstep in cycle k. Each step lands 0.5 ns
* after the rising clk edge, while the S/H tracks.
.param sbase={rail_centre / 4 - 9e-3}
.param sstep=2e-3
bstair stair 0 v = {sbase} + {sstep} * max(0, floor((time - 20.5n) / 20n)
+ + min(1, ((time - 20.5n) / 20n - floor((time - 20.5n) / 20n)) * 200))
vreflo reflo_src stair {-tap * (vrefhi - vreflo) / 64}
rreflo reflo_src reflo 10
vrefhi refhi_src stair {(64 - tap) * (vrefhi - vreflo) / 64}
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
save v(cmp) v(xdut.sh) v(vddq) v(rail_src) v(xdut.pbias) v(stair) v(fbounce) v(rail_centre)
set fail = 0

* TRIP SEARCHES
* Each rail gets a coarse staircase of 2 mV and a fine one of 0.25 mV around
* the coarse result. The DC crest level (centre + 150 mV) starts from the DC
* centre's trip point plus 37.5 mV, and the bounce from the DC crest's trip
* point, with room below it for the loss. The bounce is searched twice: with
* its crest on the sh midpoint, and 30 degrees of the bounce earlier (167 ps
* at 500 MHz). Cycle 0 settles, and the first
* cycle with cmp low has the tap above the trip point while the cycle before
* has it below. Each tran is timed before the next reset clears its count.
foreach stage 0 1 2 3 4 5 6 7
  if $stage = 0
    set step = 2e-3
    set levels = 9
  end
  if $stage = 2
    let value = $trip_low + 37.5e-3 - 5e-3
    set start = $&value
    set step = 2e-3
    set levels = 4
    let value = $centre + 0.15
    set crest_dc = $&value
    alterparam rail_dc=$crest_dc
  end
  if $stage = 4
    let value = $trip_high - 9e-3
    set start = $&value
    set step = 2e-3
    set levels = 6
    alterparam rail_dc=$centre
    alterparam bounce=0.15
    alterparam phase=$phase
  end
  if $stage = 6
    let value = $trip_high - 13e-3
    set start = $&value
    set step = 2e-3
    set levels = 8
    let value = $phase + 30
    set phase_early = $&value
    alterparam phase=$phase_early
  end
  let odd = $stage - 2 * floor($stage / 2)
  if odd = 1
    let value = $trip - 1.5e-3
    set start = $&value
    set step = 0.25e-3
    set levels = 11
  end
  if $stage gt 0
    alterparam sbase=$start
    alterparam sstep=$step
    reset
  end
  let tstop = ($levels + 1) * 20e-9
  tran 50p $&tstop
  rusage time

  if $stage = 0
    let value = 0.5 * v(vddq)[0]
    set half = $&value
    let value = v(stair)[0]
    set start = $&value
    let value = v(fbounce)[0]
    set frequency = $&value
    let value = v(rail_centre)[0]
    set centre = $&value
    if $frequency lt 300e6
      set fail = 1
    end
    let headroom = v(vddq)[0] - v(xdut.pbias)[0]
    if headroom lt 0.3
      set fail = 1
    end

    * SAMPLING INSTANT
    * sh falls at the same instant in every cycle. The phase puts the
    * rail's crest on it: 360 f t_sample + phase = 90 degrees. f is a
    * multiple of the clock, so the cycle of the edge does not matter.
    let t_sample = -1
    meas tran t_sample when v(xdut.sh)=$half fall=1 td=25n
    if t_sample lt 25n
      set fail = 1
    end
    let value = 90 - 360 * $frequency * (t_sample - 20e-9)
    set phase = $&value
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
    echo "fast_bounce: no single flip in stage $stage"
    set fail = 1
  end
  let value = $start + $step * (flip - 0.5)
  set trip = $&value
  if $stage = 1
    set trip_low = $trip
  end
  if $stage = 3
    set trip_high = $trip
  end
  if $stage = 5
    set trip_bounce = $trip

    * CREST CHECK
    * The rail at the sampling instant of this run must be at its crest.
    let t_bounce = -1
    meas tran t_bounce when v(xdut.sh)=$half fall=1 td=25n
    let crest = -1
    meas tran crest find v(rail_src) at=$&t_bounce
    if crest lt $centre + 0.149
      set fail = 1
    end
    let value = crest
    set crest_level = $&value
  end
  if $stage = 7
    set trip_early = $trip
  end
end

* RECORDED CREST
* The sampler records A cos(p - p0) for a bounce of amplitude A whose crest
* lies p before the sh midpoint, where p0 is the lead of its own sampling
* instant (the switch opens before the midpoint, and held lags node a). The
* two searches give A and p0, so the crest is taken at the sampler's own
* instant: x0 = A cos(p0), x30 = A cos(30 - p0).
* Both differences must come out positive, so a search that left a trip
* point unset or unparsed withholds the figures.
if $fail = 0
  set fail = 1
  let x0 = $trip_bounce - $trip_low
  let x30 = $trip_early - $trip_low
  if x0 gt 0
    if x30 gt 0
      set fail = 0
    end
  end
end
if $fail = 0
  let quadrature = (x30 - x0 * cos(pi / 6)) / sin(pi / 6)
  let amplitude = sqrt(x0 * x0 + quadrature * quadrature)
  let loss = amplitude / ($trip_high - $trip_low)
  let recorded_db = abs(20 * log10(loss))
  let lead_ps = atan(quadrature / x0) / (2 * pi * $frequency) * 1e12
  let on_midpoint_db = abs(20 * log10(x0 / ($trip_high - $trip_low)))
  let bounce_mhz = $frequency / 1e6
  let centre_v = $centre
  let trip_dc_centre_mv = $trip_low * 1e3
  let trip_dc_crest_mv = $trip_high * 1e3
  let trip_bounce_mv = $trip_bounce * 1e3
  let crest_mv = ($crest_level - $centre) * 1e3
  let trip_early_mv = $trip_early * 1e3
  echo "recorded_db = $&recorded_db"
  echo "bounce_mhz = $&bounce_mhz"
  echo "centre_v = $&centre_v"
  echo "trip_dc_centre_mv = $&trip_dc_centre_mv"
  echo "trip_dc_crest_mv = $&trip_dc_crest_mv"
  echo "trip_bounce_mv = $&trip_bounce_mv"
  echo "crest_at_sample_mv = $&crest_mv"
  echo "trip_early_mv = $&trip_early_mv"
  echo "lead_ps = $&lead_ps"
  echo "on_midpoint_db = $&on_midpoint_db"
else
  echo "fast_bounce: bias off, phase, trip point or crest not found, figures withheld"
end
.endc

.end
