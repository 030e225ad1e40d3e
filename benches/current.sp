sampler supply current in power-down and at 50 MS/s

* SUPPLIES AND REFERENCES
vdd vddq 0 {vdd}
vreflo reflo 0 {vreflo}
vrefhi refhi 0 {vrefhi}
vrail rail_src 0 {vrail}
rrail rail_src rail 10

* CLOCK AND POWER-DOWN
* The clock runs throughout. pd is released at 300 ns.
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rpd pd_src pd 2k

* TAP LINES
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

.nodeset v(xdut.xcore.xlat_q)=0 v(xdut.xcore.xlat_qb)={vdd}

.control
save i(vdd) i(vrail) v(pd)
tran 20p 800n
rusage time

* POWER-DOWN
* Whole clock periods, well after the operating point, so only leakage and
* the clock's coupling remain. Each average starts at an impossible 1 A.
let i_pd = 1
meas tran i_pd avg i(vdd) from=100n to=300n

* ACTIVE
let i_quiet = 1
let i_rail = 1
meas tran i_quiet avg i(vdd) from=500n to=800n
meas tran i_rail avg i(vrail) from=500n to=800n

let measured = 0
if abs(i_pd) lt 0.1
  if abs(i_quiet) lt 0.1
    if abs(i_rail) lt 0.1
      let measured = 1
    end
  end
end
if measured = 1
  let pd_na = abs(i_pd) * 1e9
  let quiet_ua = abs(i_quiet) * 1e6
  let rail_ua = abs(i_rail) * 1e6
  let active_ua = quiet_ua + rail_ua
  echo "pd_na = $&pd_na"
  echo "quiet_ua = $&quiet_ua"
  echo "rail_ua = $&rail_ua"
  echo "active_ua = $&active_ua"
else
  echo "current: supply or rail current not measured, figures withheld"
end
.endc
.end
