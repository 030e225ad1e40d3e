clock generator delays from the falling clk edge in the sampler

* SUPPLIES AND REFERENCES
vdd vddq 0 {vdd}
vreflo reflo 0 {vreflo}
vrefhi refhi 0 {vrefhi}

* RAIL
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

* The bias has a zero-current state and the SR latch a metastable point,
* so both are steered to a settled state.
.nodeset v(xdut.pbias)={vdd - 0.55} v(xdut.xbias.nref)=0.2
.nodeset v(xdut.xcore.xlat_q)={vdd} v(xdut.xcore.xlat_qb)=0

.control
save v(clk) v(xdut.sh) v(xdut.lat) v(vddq)
tran 10p 65n
rusage time
let half = v(vddq)[0] / 2

* DELAYS
* From the clk pin of the sampler at half the supply, for the falling edge at
* 50 ns, to sh falling and lat rising
let t_clk = -1
let t_sample = -1
let t_latch = -1
meas tran t_clk when v(clk)=$&half fall=1 td=45n
meas tran t_sample when v(xdut.sh)=$&half fall=1 td=45n
meas tran t_latch when v(xdut.lat)=$&half rise=1 td=45n
let good = 0
if t_clk gt 45n
  if t_sample gt t_clk
    if t_latch gt t_sample
      if t_latch lt t_clk + 5n
        let good = 1
      end
    end
  end
end
if good = 1
  let sample_delay_ns = (t_sample - t_clk) * 1e9
  let lat_delay_ns = (t_latch - t_clk) * 1e9
  echo "sample_delay_ns = $&sample_delay_ns"
  echo "lat_delay_ns = $&lat_delay_ns"
else
  echo "clock: clk, sh or lat edge missing or out of order, figures withheld"
end
.endc

.end
