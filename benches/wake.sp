sampler wake-up from power-down

* SUPPLIES AND REFERENCES
vdd vddq 0 {vdd}
vreflo reflo 0 {vreflo}
vrefhi refhi 0 {vrefhi}

* RAIL
* 50 mV either side of tap 32, moved at every rising clk edge while the S/H
* tracks, so the right decision alternates from cycle to cycle
vrail rail_src 0 pulse({vrail-0.05} {vrail+0.05} 0 1n 1n 19n 40n)
rrail rail_src rail 10

* CLOCK AND POWER-DOWN
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50
* pd is released at 100 ns through the 2 kohm of a driving cell
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpd pd_src pd 2k

* TAP LINES
* Tap 32 (0.3 V) selected, the others low, each through a driving cell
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

* SR latch state in power-down, to keep the operating point off its
* metastable point
.nodeset v(xdut.xcore.xlat.q)=0 v(xdut.xcore.xlat.qb)={vdd}

.control
save v(cmp) v(pd) v(clk) v(vddq) v(xdut.lat) v(xdut.pbias)
tran 20p 800n
let half = v(vddq)[0] / 2
meas tran t_release when v(pd)=$&half fall=1
if t_release < 99n
  echo "wake: pd release not found"
  quit 1
end

* DECISIONS
* Cycle k samples at 10 + 20 k ns and must give 1 for even k. The wake time
* runs to the latch edge of the first decision after which none is wrong.
let period = 20n
let cycles = 39
let first_good = -1
let k = 5
while k < cycles
  let t_check = k * period + 19n
  meas tran decision find v(cmp) at=$&t_check
  let expected = (k % 2) eq 0
  let right = (decision gt half) eq expected
  if right eq 0
    let first_good = -1
  end
  if right eq 1
    if first_good < 0
      let first_good = k
    end
  end
  let k = k + 1
end
if first_good < 0
  echo "wake: decisions never settled"
  quit 1
end
let t_sample = first_good * period + 10n
meas tran t_decide when v(xdut.lat)=$&half rise=1 td=$&t_sample
let wake_ns = (t_decide - t_release) * 1e9
echo "first_good_cycle = $&first_good"
echo "wake_ns = $&wake_ns"
rusage time
.endc
.end
