whole analog path against a rail staircase at one tap

.param tap=32

* SUPPLIES AND REFERENCES
vdd vddq 0 {vdd}
vss vss 0 0
vreflo reflo 0 {vreflo}
vrefhi refhi 0 {vrefhi}
vpd pd_src 0 0
rpd pd_src pd 2k

* CLOCK
* 50 MHz through 50 ohm, rising at 0 and falling at 10 ns
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50

* RAIL STAIRCASE
* vcenter plus sbase + k sstep in cycle k, moved 0.5 ns after the rising clk
* edge while the S/H tracks. Cycle 0 settles. vcenter is four times the
* selected tap unless the caller gives the rail level that the measured gain
* maps onto it.
.param vcenter={4 * (vreflo + tap * (vrefhi - vreflo) / 64)}
.param sbase=-40e-3
.param sstep=4e-3
bstair stair 0 v = {sbase} + {sstep} * max(0, floor((time - 20.5n) / 20n)
+ + min(1, ((time - 20.5n) / 20n - floor((time - 20.5n) / 20n)) * 200))
vrail rail_src stair {vcenter}
rrail rail_src rail 10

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
save v(cmp) v(rail) v(vddq) v(xdut.pbias) v(reflo) v(refhi)
set fail = 0

* TRIP SEARCH
* A coarse staircase of 4 mV on the rail, then a fine one of 0.5 mV from
* 3 mV below the coarse result. cmp must read 0 up to its flip and 1 from
* there on. Each fine level is printed with the rail at the pin, read just
* before its sample, and the decision read at the end of its cycle.
foreach stage 0 1
  if $stage = 0
    tran 20p 440n
    rusage time
    let value = 0.5 * v(vddq)[0]
    set half = $&value
    let headroom = v(vddq)[0] - v(xdut.pbias)[0]
    if headroom lt 0.3
      set fail = 1
    end
    set start = -40e-3
    set step = 4e-3
    set levels = 21
  else
    let value = $trip - 3e-3
    set start = $&value
    set step = 0.5e-3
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
    let high = level gt $half
    if flip gt 0
      if high = 0
        set fail = 1
      end
    end
    if flip lt 0
      if high = 1
        let flip = k
      end
    end
    if $stage = 1
      let tk = k * 20e-9 + 9e-9
      let rail_level = -1
      meas tran rail_level find v(rail) at=$&tk
      if rail_level lt 0
        set fail = 1
      end
      * print keeps the digits of numdgt, which echo drops
      let fine_rail_$&k = rail_level
      print fine_rail_$&k
      echo "fine_cmp_$&k = $&high"
    end
    let k = k + 1
  end
  if flip lt 2
    set fail = 1
  end
  let value = $start + $step * (flip - 0.5)
  set trip = $&value
end

if $fail = 0
  let trip_mv = $trip * 1e3
  echo "trip_offset_mv = $&trip_mv"
  let reflo_v = v(reflo)[0]
  let refhi_v = v(refhi)[0]
  print reflo_v
  print refhi_v
else
  echo "path: bias off, or no single flip in a staircase, figures withheld"
end
.endc

.end
