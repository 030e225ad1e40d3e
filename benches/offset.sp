comparator offset from a threshold staircase through the string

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
* Four times the selected tap's bench level
.param vtap={vreflo + tap * (vrefhi - vreflo) / 64}
vrail rail_src 0 {4 * vtap}
rrail rail_src rail 10

* The tap number as a node, for the ideal tap in .control
vtapnumber tapnumber 0 {tap}

* THRESHOLD STAIRCASE
* reflo and refhi ride together on the staircase, so the selected tap sits at
* its bench level plus sbase + k sstep in cycle k. Cycles 1 to 51 span 12.5 mV
* either side, near five sigma of the offset. Each step lands 0.5 ns after
* the rising clk edge, while the S/H tracks.
.param sbase=-13e-3
.param sstep=0.5e-3
bstair stair 0 v = {sbase} + {sstep} * max(0, floor((time - 20.5n) / 20n)
+ + min(1, ((time - 20.5n) / 20n - floor((time - 20.5n) / 20n)) * 200))
vreflo reflo_src stair {vreflo}
rreflo reflo_src reflo 10
vrefhi refhi_src stair {vrefhi}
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

* The bias has a zero-current state and the SR latch a metastable point,
* so both are steered to a settled state.
.nodeset v(xdut.pbias)={vdd - 0.55} v(xdut.xbias.nref)=0.2
.nodeset v(xdut.xcore.xlat_outa)=0 v(xdut.xcore.xlat_outb)={vdd}
.nodeset v(xdut.xcore.xlat_q)={vdd} v(xdut.xcore.xlat_qb)=0

.control
save v(cmp) v(xdut.lat) v(xdut.vth) v(xdut.xcore.held) v(vddq) v(xdut.pbias)
save v(reflo) v(refhi) v(rail) v(tapnumber)
tran 20p 1040n
let half = 0.5 * v(vddq)[0]
let fail = 0

* BIAS
* pbias well below VDDQ at t = 0 shows that the bias started on
let headroom = v(vddq)[0] - v(xdut.pbias)[0]
if headroom lt 0.3
  let fail = 1
end

* FIRST FLIP
* cmp is high while held lies above vth. Cycle 0 settles, cycle 1 must be
* high and every cycle after the first low one must stay low.
let flip = -1
let k = 1
while k le 51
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
* The ideal tap from the reference pins and the rail pin are read as well,
* so that the real-number model can place its own trip point.
if fail eq 0
  let tap = v(tapnumber)[0]
  let tk = flip * 20e-9 + 9.9e-9
  let above = -1
  meas tran above find v(xdut.vth) at=$&tk
  let reflo_above = -1
  meas tran reflo_above find v(reflo) at=$&tk
  let refhi_above = -1
  meas tran refhi_above find v(refhi) at=$&tk
  let tk = tk - 20e-9
  let below = -1
  meas tran below find v(xdut.vth) at=$&tk
  let reflo_below = -1
  meas tran reflo_below find v(reflo) at=$&tk
  let refhi_below = -1
  meas tran refhi_below find v(refhi) at=$&tk
  let tk = flip * 20e-9 + 5e-9
  let tlat = -1
  meas tran tlat when v(xdut.lat)=$&half rise=1 td=$&tk
  let tk = tlat - 100e-12
  let held = -1
  meas tran held find v(xdut.xcore.held) at=$&tk
  let rail_edge = -1
  meas tran rail_edge find v(rail) at=$&tk
  if above lt 0
    let fail = 1
  end
  if below lt 0
    let fail = 1
  end
  if reflo_above lt 0
    let fail = 1
  end
  if refhi_above le reflo_above
    let fail = 1
  end
  if reflo_below lt 0
    let fail = 1
  end
  if refhi_below le reflo_below
    let fail = 1
  end
  if rail_edge lt 0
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
  let ideal_above = reflo_above + tap * (refhi_above - reflo_above) / 64
  let ideal_below = reflo_below + tap * (refhi_below - reflo_below) / 64
  let trip_mv = 0.5 * (ideal_above + ideal_below) * 1e3
  let held_mv = held * 1e3
  let rail_mv = rail_edge * 1e3
  echo "offset_mv = $&offset_mv"
  echo "trip_mv = $&trip_mv"
  echo "held_mv = $&held_mv"
  echo "rail_mv = $&rail_mv"
else
  echo "offset: bias off or no single flip of cmp in the staircase, figure withheld"
end
rusage time
.endc

.end
