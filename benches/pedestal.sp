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
save v(xdut.sh) v(xdut.lat) v(xdut.xcore.held) v(vddq)
tran 20p 625n
let half = v(vddq)[0] / 2
let fail = 0

* SAMPLE EDGE
* The falling clk edge at 610 ns, well after start-up
let t_sample = -1
meas tran t_sample when v(xdut.sh)=$&half fall=1 td=605n
if t_sample < 605n
  let fail = 1
end
let t_latch = -1
meas tran t_latch when v(xdut.lat)=$&half rise=1 td=605n
if t_latch < t_sample
  let fail = 1
end

* PEDESTAL
* Before the sh edge the S/H tracks a settled node a. After it the held node
* is read halfway to the latch edge, before any kickback from the latch.
let settle = t_latch - t_sample
if settle < 0.3n
  let fail = 1
end
let t_before = t_sample - 0.2n
let t_after = t_sample + settle / 2
let v_before = -1
let v_after = -1
meas tran v_before find v(xdut.xcore.held) at=$&t_before
meas tran v_after find v(xdut.xcore.held) at=$&t_after
if v_before < 0
  let fail = 1
end
if v_after < 0
  let fail = 1
end

if fail = 0
  let pedestal_mv = abs(v_after - v_before) * 1e3
  echo "pedestal_mv = $&pedestal_mv"
else
  echo "pedestal: sample or latch edge not found, figure withheld"
end
rusage time
.endc

.end
