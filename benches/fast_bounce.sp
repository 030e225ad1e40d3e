crest of a 500 MHz rail bounce recorded against the same crest from DC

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
* rail_dc plus bounce at 500 MHz, ten times the clock, so every sample lands
* on the same phase of the bounce. bounce is 0 for the DC runs, and phase is
* set from the measured sampling instant.
.param rail_dc=1.2
.param bounce=0
.param phase=90
vrail rail_src 0 sin({rail_dc} {bounce} 500meg 0 0 {phase})
rrail rail_src rail 10

* THRESHOLD STAIRCASE
* reflo and refhi ride on the staircase with the string's bench span, so the
* selected tap sits at sbase + k sstep in cycle k. Each step lands 0.5 ns
* after the rising clk edge, while the S/H tracks.
.param sbase=0.291
.param sstep=2e-3
bstair stair 0 v = {sbase} + {sstep} * max(0, floor((time - 20.5n) / 20n)
+ + min(1, ((time - 20.5n) / 20n - floor((time - 20.5n) / 20n)) * 200))
vreflo reflo_src stair {-tap * (vrefhi - vreflo) / 64}
rreflo reflo_src reflo 10
vrefhi refhi_src stair {(64 - tap) * (vrefhi - vreflo) / 64}
rrefhi refhi_src refhi 10

* TAP LINES
* The selected line high, each through the 2 kohm of a driving cell
vtap0 tap0_src 0 {tap == 0 ? vdd : 0}
rtap0 tap0_src tap0 2k
vtap1 tap1_src 0 {tap == 1 ? vdd : 0}
rtap1 tap1_src tap1 2k
vtap2 tap2_src 0 {tap == 2 ? vdd : 0}
rtap2 tap2_src tap2 2k
vtap3 tap3_src 0 {tap == 3 ? vdd : 0}
rtap3 tap3_src tap3 2k
vtap4 tap4_src 0 {tap == 4 ? vdd : 0}
rtap4 tap4_src tap4 2k
vtap5 tap5_src 0 {tap == 5 ? vdd : 0}
rtap5 tap5_src tap5 2k
vtap6 tap6_src 0 {tap == 6 ? vdd : 0}
rtap6 tap6_src tap6 2k
vtap7 tap7_src 0 {tap == 7 ? vdd : 0}
rtap7 tap7_src tap7 2k
vtap8 tap8_src 0 {tap == 8 ? vdd : 0}
rtap8 tap8_src tap8 2k
vtap9 tap9_src 0 {tap == 9 ? vdd : 0}
rtap9 tap9_src tap9 2k
vtap10 tap10_src 0 {tap == 10 ? vdd : 0}
rtap10 tap10_src tap10 2k
vtap11 tap11_src 0 {tap == 11 ? vdd : 0}
rtap11 tap11_src tap11 2k
vtap12 tap12_src 0 {tap == 12 ? vdd : 0}
rtap12 tap12_src tap12 2k
vtap13 tap13_src 0 {tap == 13 ? vdd : 0}
rtap13 tap13_src tap13 2k
vtap14 tap14_src 0 {tap == 14 ? vdd : 0}
rtap14 tap14_src tap14 2k
vtap15 tap15_src 0 {tap == 15 ? vdd : 0}
rtap15 tap15_src tap15 2k
vtap16 tap16_src 0 {tap == 16 ? vdd : 0}
rtap16 tap16_src tap16 2k
vtap17 tap17_src 0 {tap == 17 ? vdd : 0}
rtap17 tap17_src tap17 2k
vtap18 tap18_src 0 {tap == 18 ? vdd : 0}
rtap18 tap18_src tap18 2k
vtap19 tap19_src 0 {tap == 19 ? vdd : 0}
rtap19 tap19_src tap19 2k
vtap20 tap20_src 0 {tap == 20 ? vdd : 0}
rtap20 tap20_src tap20 2k
vtap21 tap21_src 0 {tap == 21 ? vdd : 0}
rtap21 tap21_src tap21 2k
vtap22 tap22_src 0 {tap == 22 ? vdd : 0}
rtap22 tap22_src tap22 2k
vtap23 tap23_src 0 {tap == 23 ? vdd : 0}
rtap23 tap23_src tap23 2k
vtap24 tap24_src 0 {tap == 24 ? vdd : 0}
rtap24 tap24_src tap24 2k
vtap25 tap25_src 0 {tap == 25 ? vdd : 0}
rtap25 tap25_src tap25 2k
vtap26 tap26_src 0 {tap == 26 ? vdd : 0}
rtap26 tap26_src tap26 2k
vtap27 tap27_src 0 {tap == 27 ? vdd : 0}
rtap27 tap27_src tap27 2k
vtap28 tap28_src 0 {tap == 28 ? vdd : 0}
rtap28 tap28_src tap28 2k
vtap29 tap29_src 0 {tap == 29 ? vdd : 0}
rtap29 tap29_src tap29 2k
vtap30 tap30_src 0 {tap == 30 ? vdd : 0}
rtap30 tap30_src tap30 2k
vtap31 tap31_src 0 {tap == 31 ? vdd : 0}
rtap31 tap31_src tap31 2k
vtap32 tap32_src 0 {tap == 32 ? vdd : 0}
rtap32 tap32_src tap32 2k
vtap33 tap33_src 0 {tap == 33 ? vdd : 0}
rtap33 tap33_src tap33 2k
vtap34 tap34_src 0 {tap == 34 ? vdd : 0}
rtap34 tap34_src tap34 2k
vtap35 tap35_src 0 {tap == 35 ? vdd : 0}
rtap35 tap35_src tap35 2k
vtap36 tap36_src 0 {tap == 36 ? vdd : 0}
rtap36 tap36_src tap36 2k
vtap37 tap37_src 0 {tap == 37 ? vdd : 0}
rtap37 tap37_src tap37 2k
vtap38 tap38_src 0 {tap == 38 ? vdd : 0}
rtap38 tap38_src tap38 2k
vtap39 tap39_src 0 {tap == 39 ? vdd : 0}
rtap39 tap39_src tap39 2k
vtap40 tap40_src 0 {tap == 40 ? vdd : 0}
rtap40 tap40_src tap40 2k
vtap41 tap41_src 0 {tap == 41 ? vdd : 0}
rtap41 tap41_src tap41 2k
vtap42 tap42_src 0 {tap == 42 ? vdd : 0}
rtap42 tap42_src tap42 2k
vtap43 tap43_src 0 {tap == 43 ? vdd : 0}
rtap43 tap43_src tap43 2k
vtap44 tap44_src 0 {tap == 44 ? vdd : 0}
rtap44 tap44_src tap44 2k
vtap45 tap45_src 0 {tap == 45 ? vdd : 0}
rtap45 tap45_src tap45 2k
vtap46 tap46_src 0 {tap == 46 ? vdd : 0}
rtap46 tap46_src tap46 2k
vtap47 tap47_src 0 {tap == 47 ? vdd : 0}
rtap47 tap47_src tap47 2k
vtap48 tap48_src 0 {tap == 48 ? vdd : 0}
rtap48 tap48_src tap48 2k
vtap49 tap49_src 0 {tap == 49 ? vdd : 0}
rtap49 tap49_src tap49 2k
vtap50 tap50_src 0 {tap == 50 ? vdd : 0}
rtap50 tap50_src tap50 2k
vtap51 tap51_src 0 {tap == 51 ? vdd : 0}
rtap51 tap51_src tap51 2k
vtap52 tap52_src 0 {tap == 52 ? vdd : 0}
rtap52 tap52_src tap52 2k
vtap53 tap53_src 0 {tap == 53 ? vdd : 0}
rtap53 tap53_src tap53 2k
vtap54 tap54_src 0 {tap == 54 ? vdd : 0}
rtap54 tap54_src tap54 2k
vtap55 tap55_src 0 {tap == 55 ? vdd : 0}
rtap55 tap55_src tap55 2k
vtap56 tap56_src 0 {tap == 56 ? vdd : 0}
rtap56 tap56_src tap56 2k
vtap57 tap57_src 0 {tap == 57 ? vdd : 0}
rtap57 tap57_src tap57 2k
vtap58 tap58_src 0 {tap == 58 ? vdd : 0}
rtap58 tap58_src tap58 2k
vtap59 tap59_src 0 {tap == 59 ? vdd : 0}
rtap59 tap59_src tap59 2k
vtap60 tap60_src 0 {tap == 60 ? vdd : 0}
rtap60 tap60_src tap60 2k
vtap61 tap61_src 0 {tap == 61 ? vdd : 0}
rtap61 tap61_src tap61 2k
vtap62 tap62_src 0 {tap == 62 ? vdd : 0}
rtap62 tap62_src tap62 2k
vtap63 tap63_src 0 {tap == 63 ? vdd : 0}
rtap63 tap63_src tap63 2k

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
save v(cmp) v(xdut.sh) v(vddq) v(rail_src) v(xdut.pbias) v(stair)
set fail = 0

* TRIP SEARCHES
* Each rail gets a coarse staircase of 2 mV and a fine one of 0.25 mV around
* the coarse result. DC 1.35 V starts from the DC 1.2 V trip point plus
* 37.5 mV, and the bounce from the DC 1.35 V trip point, with room below it
* for the loss. The bounce is searched twice: with its crest on the sh
* midpoint, and 30 degrees (167 ps) earlier. Cycle 0 settles, and the first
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
    alterparam rail_dc=1.35
  end
  if $stage = 4
    let value = $trip_high - 9e-3
    set start = $&value
    set step = 2e-3
    set levels = 6
    alterparam rail_dc=1.2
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
    let headroom = v(vddq)[0] - v(xdut.pbias)[0]
    if headroom lt 0.3
      set fail = 1
    end

    * SAMPLING INSTANT
    * sh falls at the same instant in every cycle. The phase puts the
    * rail's crest on it: 360 f t_sample + phase = 90 degrees.
    let t_sample = -1
    meas tran t_sample when v(xdut.sh)=$half fall=1 td=25n
    if t_sample lt 25n
      set fail = 1
    end
    let value = 90 - 360 * 500e6 * (t_sample - 20e-9)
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
    if crest lt 1.349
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
  let lead_ps = atan(quadrature / x0) / (2 * pi * 500e6) * 1e12
  let on_midpoint_db = abs(20 * log10(x0 / ($trip_high - $trip_low)))
  let trip_dc_1p2_mv = $trip_low * 1e3
  let trip_dc_1p35_mv = $trip_high * 1e3
  let trip_bounce_mv = $trip_bounce * 1e3
  let crest_mv = ($crest_level - 1.2) * 1e3
  let trip_early_mv = $trip_early * 1e3
  echo "recorded_db = $&recorded_db"
  echo "trip_dc_1p2_mv = $&trip_dc_1p2_mv"
  echo "trip_dc_1p35_mv = $&trip_dc_1p35_mv"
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
