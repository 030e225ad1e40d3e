held against the rail at the latch edge, whole analog path, for the model's pedestal

* SUPPLIES AND REFERENCES
vdd vddq 0 {vdd}
vreflo reflo 0 {vreflo}
vrefhi refhi 0 {vrefhi}

* RAIL
* DC at four times the held value, so node a is settled at every sample
.param vheld=0.3
vrail rail_src 0 {4*vheld}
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

* The bias has a zero-current state and the SR latch a metastable point,
* so both are steered to a settled state.
.nodeset v(xdut.pbias)={vdd - 0.55} v(xdut.xbias.nref)=0.2
.nodeset v(xdut.xcore.xlat_q)={vdd} v(xdut.xcore.xlat_qb)=0

.control
save v(xdut.sh) v(xdut.lat) v(xdut.xcore.held) v(rail) v(vddq)
tran 20p 625n
let half = v(vddq)[0] / 2
let fail = 0

* EDGES
* The falling clk edge at 610 ns, well after start-up
let t_sample = -1
meas tran t_sample when v(xdut.sh)=$&half fall=1 td=605n
if t_sample lt 605n
  let fail = 1
end
let t_latch = -1
meas tran t_latch when v(xdut.lat)=$&half rise=1 td=605n
if t_latch lt t_sample
  let fail = 1
end

* LATCH EDGE
* held and the rail pin 100 ps before lat rises, the instant the comparator
* reads held
let t_edge = t_latch - 100p
if t_edge le t_sample
  let fail = 1
end
let held_edge = -1
let rail_edge = -1
meas tran held_edge find v(xdut.xcore.held) at=$&t_edge
meas tran rail_edge find v(rail) at=$&t_edge
if held_edge lt 0
  let fail = 1
end
if rail_edge lt 0
  let fail = 1
end

if fail = 0
  let held_mv = held_edge * 1e3
  let rail_mv = rail_edge * 1e3
  echo "held_mv = $&held_mv"
  echo "rail_mv = $&rail_mv"
else
  echo "model pedestal: sample or latch edge not found, figures withheld"
end
rusage time
.endc

.end
