latch kickback onto held and vth

* SUPPLIES AND REFERENCES
vdd vddq 0 {vdd}
vreflo reflo 0 {vreflo}
vrefhi refhi 0 {vrefhi}

* RAIL
* Held near tap 32, where the comparator decides
vrail rail_src 0 {vrail}
rrail rail_src rail 10

* CLOCK AND POWER-DOWN
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 2k

* TAP LINES
* Tap 32 selected, each line through the 2 kohm of a driving cell
vtapsel tapsel_src 0 {vdd}
rtapsel tapsel_src tapsel 2k
vtapoff tapoff_src 0 0
rtapoff tapoff_src tapoff 2k

.include circuits/sampler.spice
xdut rail reflo refhi clk pd
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapsel tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ cmp vddq 0 sampler

.nodeset v(xdut.pbias)={vdd - 0.55} v(xdut.xbias.nref)=0.2

.control
save v(xdut.xcore.held) v(xdut.vth) v(xdut.lat) v(vddq)
tran 10p 130n
let half = v(vddq)[0] / 2
let fail = 0

* EDGES
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(xdut.lat)=$&half rise=1 td=105n
meas tran t_fall when v(xdut.lat)=$&half fall=1 td=115n
if t_rise lt 105n
  let fail = 1
end
if t_fall lt t_rise
  let fail = 1
end

* KICKS
* Largest excursion within 0.5 ns of each lat edge, against the level just before it
let t_before = t_rise - 50p
let t_after = t_rise + 0.5n
let held_0 = -1
let vth_0 = -1
let held_peak = -1
let vth_peak = -1
meas tran held_0 find v(xdut.xcore.held) at=$&t_before
meas tran vth_0 find v(xdut.vth) at=$&t_before
meas tran held_peak max v(xdut.xcore.held) from=$&t_rise to=$&t_after
meas tran vth_peak max v(xdut.vth) from=$&t_rise to=$&t_after
let t_before = t_fall - 50p
let t_after = t_fall + 0.5n
let vth_1 = -1
let vth_dip = -1
meas tran vth_1 find v(xdut.vth) at=$&t_before
meas tran vth_dip min v(xdut.vth) from=$&t_fall to=$&t_after
if held_0 lt 0
  let fail = 1
end
if vth_0 lt 0
  let fail = 1
end
if vth_1 lt 0
  let fail = 1
end
if vth_dip lt 0
  let fail = 1
end

if fail eq 0
  let kick_held_mv = (held_peak - held_0) * 1e3
  let kick_vth_mv = (vth_peak - vth_0) * 1e3
  let kick_vth_fall_mv = (vth_dip - vth_1) * 1e3
  echo "kick_held_mv = $&kick_held_mv"
  echo "kick_vth_mv = $&kick_vth_mv"
  echo "kick_vth_fall_mv = $&kick_vth_fall_mv"
else
  echo "kickback: lat edges or nodes not measured, figures withheld"
end
rusage time
.endc

.end
