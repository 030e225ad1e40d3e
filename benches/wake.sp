sampler wake-up from power-down

* SUPPLIES AND REFERENCES
vdd vddq 0 {vdd}
vreflo reflo 0 {vreflo}
vrefhi refhi 0 {vrefhi}

* RAIL
* 20 mV either side of four times tap 32, so 5 mV at the comparator, moved at
* every rising clk edge while the S/H tracks. The rail is high in odd cycles,
* so the first sample after the release at 100 ns (cycle 5) must give 1, the
* opposite of the SR latch's power-down state.
.param vmid={4 * (vreflo + 32 * (vrefhi - vreflo) / 64)}
vrail rail_src 0 pulse({vmid - 0.02} {vmid + 0.02} 20n 1n 1n 19n 40n)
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

* SR LATCH STATE
* The operating point needs gmin stepping, which drops a nodeset, and the SR
* latch then lands with cmp high. .ic holds it at cmp low through the
* operating point and releases it in the transient, so the power-down state
* is known and the first decision has to flip it.
.ic v(xdut.xcore.xlat_q)=0 v(xdut.xcore.xlat_qb)={vdd}

.control
save v(cmp) v(pd) v(vddq) v(xdut.lat)
tran 20p 800n
rusage time
let half = v(vddq)[0] / 2

* RELEASE
* cmp must sit at 0 in power-down, the state that the first decision flips
let t_release = -1
meas tran t_release when v(pd)=$&half fall=1
if t_release lt 99n
  echo "wake: pd release not found, figure withheld"
  quit 1
end
let idle = -1
meas tran idle find v(cmp) at=99n
if idle lt 0
  echo "wake: cmp not measured in power-down, figure withheld"
  quit 1
end
if idle gt half
  echo "wake: cmp high in power-down, figure withheld"
  quit 1
end

* DECISIONS
* Cycle k samples at 10 + 20 k ns and must give 1 for odd k. first_good is
* the first cycle after which no decision is wrong, and at least eight right
* decisions must follow it.
let period = 20n
let cycles = 39
let first_good = -1
let k = 5
while k le cycles
  let t_check = k * period + 19n
  let decision = -1
  meas tran decision find v(cmp) at=$&t_check
  if decision lt 0
    echo "wake: decision of cycle $&k not measured, figure withheld"
    quit 1
  end
  let expected = k - 2 * floor(k / 2)
  let high = decision gt half
  if high ne expected
    let first_good = -1
  else
    if first_good lt 0
      let first_good = k
    end
  end
  let k = k + 1
end
if first_good lt 5
  echo "wake: decisions never settled, figure withheld"
  quit 1
end
if first_good gt cycles - 8
  echo "wake: too few right decisions at the end, figure withheld"
  quit 1
end

* WAKE TIME
* From the release to the cmp edge of that decision. A right decision that
* leaves cmp where the wrong one before it put it shows no edge and proves
* nothing, so the time then runs to the next edge, one cycle later.
let t_sample = first_good * period + 10n
let t_decide = -1
meas tran t_decide when v(cmp)=$&half cross=1 td=$&t_sample
if t_decide lt t_sample
  echo "wake: no cmp edge after the first good sample, figure withheld"
  quit 1
end
if t_decide gt t_sample + 2 * period
  echo "wake: cmp edge late, figure withheld"
  quit 1
end
let wake_ns = (t_decide - t_release) * 1e9
echo "first_good_cycle = $&first_good"
echo "wake_ns = $&wake_ns"
.endc
.end
