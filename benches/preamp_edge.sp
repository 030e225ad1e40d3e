preamp differential at the latch edge against held minus vth

* SUPPLIES
vdd vddq 0 {vdd}

* RAIL
vrail rail_src 0 {vrail}
rrail rail_src rail 10

* THRESHOLD
* reflo and refhi step 3 mV up and down together at every rising clk edge,
* so tap 32 sits 3 mV either side of the held value in turn.
vreflo reflo_src 0 pulse({vreflo - 3m} {vreflo + 3m} 20.5n 100p 100p 19.9n 40n)
rreflo reflo_src reflo 10
vrefhi refhi_src 0 pulse({vrefhi - 3m} {vrefhi + 3m} 20.5n 100p 100p 19.9n 40n)
rrefhi refhi_src refhi 10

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
save v(xdut.xcore.outp) v(xdut.xcore.outn) v(xdut.xcore.held) v(xdut.vth) v(xdut.lat) v(xdut.sh) v(vddq)
tran 20p 200n
let half = v(vddq)[0] / 2
let fail = 0

* EDGE GAIN
* Output and input differentials 20 ps before lat rises in two cycles of
* opposite sign. Their ratio is the gain that the latch sees.
foreach cycle 8 9
  let t_from = $cycle * 20n + 5n
  let t_latch = -1
  let t_sample = -1
  meas tran t_latch when v(xdut.lat)=$&half rise=1 td=$&t_from
  meas tran t_sample when v(xdut.sh)=$&half fall=1 td=$&t_from
  if t_latch lt t_from
    let fail = 1
  end
  if t_sample lt t_from
    let fail = 1
  end
  let t_read = t_latch - 20p
  let outp = -1
  let outn = -1
  let held = -1
  let vth = -1
  meas tran outp find v(xdut.xcore.outp) at=$&t_read
  meas tran outn find v(xdut.xcore.outn) at=$&t_read
  meas tran held find v(xdut.xcore.held) at=$&t_read
  meas tran vth find v(xdut.vth) at=$&t_read
  if outp lt 0
    let fail = 1
  end
  if outn lt 0
    let fail = 1
  end
  if held lt 0
    let fail = 1
  end
  if vth lt 0
    let fail = 1
  end
  let out_$cycle = outp - outn
  let in_$cycle = held - vth
  let delay_$cycle = t_latch - t_sample
end

let swing = in_8 - in_9
if abs(swing) lt 3m
  let fail = 1
end
if fail eq 0
  let edge_gain = (out_8 - out_9) / swing
  let dl_ns = delay_8 * 1e9
  echo "edge_gain = $&edge_gain"
  echo "dl_ns = $&dl_ns"
else
  echo "preamp_edge: edges or nodes not measured, figures withheld"
end
rusage time
.endc

.end
