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
* Largest excursion of either sign within 0.5 ns of each lat edge, against
* the level 50 ps before it. At lat fall the S/H already tracks, so held's
* kick there is the one that the next sample inherits.
let kicks = vector(4)
let k = 0
while k lt 4
  if k = 0
    let t_edge = t_rise
  else
    let t_edge = t_fall
  end
  let t_before = t_edge - 50p
  let t_after = t_edge + 0.5n
  let held_0 = -1
  let held_top = -1
  let held_bottom = -1
  let vth_0 = -1
  let vth_top = -1
  let vth_bottom = -1
  meas tran held_0 find v(xdut.xcore.held) at=$&t_before
  meas tran held_top max v(xdut.xcore.held) from=$&t_edge to=$&t_after
  meas tran held_bottom min v(xdut.xcore.held) from=$&t_edge to=$&t_after
  meas tran vth_0 find v(xdut.vth) at=$&t_before
  meas tran vth_top max v(xdut.vth) from=$&t_edge to=$&t_after
  meas tran vth_bottom min v(xdut.vth) from=$&t_edge to=$&t_after
  if held_0 lt 0
    let fail = 1
  end
  if held_top lt 0
    let fail = 1
  end
  if held_bottom lt 0
    let fail = 1
  end
  if vth_0 lt 0
    let fail = 1
  end
  if vth_top lt 0
    let fail = 1
  end
  if vth_bottom lt 0
    let fail = 1
  end
  let up = held_top - held_0
  let down = held_bottom - held_0
  if abs(down) gt abs(up)
    let kicks[k] = down * 1e3
  else
    let kicks[k] = up * 1e3
  end
  let j = k + 1
  let up = vth_top - vth_0
  let down = vth_bottom - vth_0
  if abs(down) gt abs(up)
    let kicks[j] = down * 1e3
  else
    let kicks[j] = up * 1e3
  end
  let k = k + 2
end

if fail eq 0
  let kick_held_mv = kicks[0]
  let kick_vth_mv = kicks[1]
  let kick_held_fall_mv = kicks[2]
  let kick_vth_fall_mv = kicks[3]
  let kick_mv = maximum(abs(kicks))
  echo "kick_held_mv = $&kick_held_mv"
  echo "kick_vth_mv = $&kick_vth_mv"
  echo "kick_held_fall_mv = $&kick_held_fall_mv"
  echo "kick_vth_fall_mv = $&kick_vth_fall_mv"
  echo "kick_mv = $&kick_mv"
else
  echo "kickback: lat edges or nodes not measured, figures withheld"
end
rusage time
.endc

.end
