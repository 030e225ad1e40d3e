hold pedestal at the held node with the whole analog path

* SUPPLIES AND REFERENCES
vdd vddq 0 {vdd}
vreflo reflo 0 {vreflo}
vrefhi refhi 0 {vrefhi}

* RAIL
* Held DC at four times the held value, so node a is settled at every sample
vrail rail_src 0 {4*vheld}
rrail rail_src rail 10

* CLOCK AND POWER-DOWN
* clock_low is raised to vdd for the static run, which stops the clock high
* with the S/H tracking.
.param clock_low=0
vclk clk_src 0 pulse({clock_low} {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 2k

* TAP LINES
* Tap 32 unless on_tap is set, which selects the tap nearest held, where the
* decisions at that rail are made.
.param on_tap=0
.param tap={on_tap > 0.5 ? min(63, floor((vheld - vreflo) / (vrefhi - vreflo) * 64 + 0.5)) : 32}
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
+ cmp vddq 0 sampler

* The bias has a zero-current state and the SR latch a metastable point,
* so both are steered to a settled state.
.nodeset v(xdut.pbias)={vdd - 0.55} v(xdut.xbias.nref)=0.2
.nodeset v(xdut.xcore.xlat_q)={vdd} v(xdut.xcore.xlat_qb)=0

.control
save v(xdut.sh) v(xdut.lat) v(xdut.xcore.held) v(xdut.xcore.a) v(vddq)
tran 20p 625n
rusage time
let half = v(vddq)[0] / 2
set fail = 0

* SAMPLE EDGE
* The falling clk edge at 610 ns, well after start-up
let t_sample = -1
meas tran t_sample when v(xdut.sh)=$&half fall=1 td=605n
if t_sample lt 605n
  set fail = 1
end
let t_latch = -1
meas tran t_latch when v(xdut.lat)=$&half rise=1 td=605n
if t_latch lt t_sample + 0.3n
  set fail = 1
end

* PEDESTAL AND DRIFT
* Held is read before the sh edge and 100 ps before lat rises, where the
* comparator uses it. The drift runs from 100 ps after the sh midpoint, once
* the switch and its dummy have switched, to that instant.
let t_before = t_sample - 0.2n
let t_hold = t_sample + 0.1n
let t_edge = t_latch - 0.1n
let v_before = -1
let v_hold = -1
let v_edge = -1
meas tran v_before find v(xdut.xcore.held) at=$&t_before
meas tran v_hold find v(xdut.xcore.held) at=$&t_hold
meas tran v_edge find v(xdut.xcore.held) at=$&t_edge
if v_before lt 0
  set fail = 1
end
if v_hold lt 0
  set fail = 1
end
if v_edge lt 0
  set fail = 1
end
let value = v_edge
set held_edge = $&value
let value = v(vddq)[0]
set supply = $&value

if $fail = 0
  let step_mv = (v_edge - v_before) * 1e3
  let pedestal_mv = abs(step_mv)
  let drift_mv = (v_edge - v_hold) * 1e3
  let settle_ns = (t_latch - t_sample) * 1e9
  echo "pedestal_mv = $&pedestal_mv"
  echo "step_mv = $&step_mv"
  echo "drift_mv = $&drift_mv"
  echo "settle_ns = $&settle_ns"
else
  echo "pedestal: sample or latch edge not found, figures withheld"
end

* STATIC RUN
* The clock stopped high keeps the S/H tracking with no latch activity, so
* node a is the attenuator's own DC output at this rail. It must be still
* over the last 50 ns.
alterparam clock_low=$supply
reset
tran 20p 100n
rusage time
let a_late = -1
let a_end = -1
meas tran a_late find v(xdut.xcore.a) at=50n
meas tran a_end find v(xdut.xcore.a) at=99n
if a_late lt 0
  set fail = 1
end
if a_end lt 0
  set fail = 1
end
if abs(a_end - a_late) gt 50e-6
  set fail = 1
end

if $fail = 0
  let held_error_mv = ($held_edge - a_end) * 1e3
  echo "held_error_mv = $&held_error_mv"
else
  echo "pedestal: a figure above was withheld, or node a did not settle with the clock stopped, held_error_mv withheld"
end
.endc

.end
