bias start-up from a supply ramp

* SUPPLY AND CONTROL
* VDDQ ramps from 0 V over tramp with pd held low, so every node starts at
* the zero-current state.
.param tramp=1u
vdd vddq 0 pwl(0 0 {tramp} {vdd})
vpd pd 0 0

* DEVICE UNDER TEST
xbias pd pbias vddq 0 bias

* READ-OUT
* One copy of the pbias unit into 0.3 V stands for the preamp tail and reads
* the reference current.
vsense vddq copy_src 0
xp_copy copy_out pbias copy_src copy_src sg13_lv_pmos w=8u l=1u
vcopy copy_out 0 0.3

.control
set fail = 0
let currents = vector(3)

* RAMPS
* Ramps of 10 ns, 1 us and 1 ms, each read 1 us after its end. The step
* limit follows the ramp, so each run stays near a thousand points.
let k = 0
foreach ramp 10n 1u 1m
  alterparam tramp=$ramp
  reset
  let t_read = $ramp + 1u
  let t_limit = t_read / 1000
  tran $&t_limit $&t_read 0 $&t_limit uic
  rusage time
  let i_read = -1
  meas tran i_read find i(vsense) at=$&t_read
  if i_read lt -0.5
    set fail = 1
  end
  * the supply halfway through the ramp shows which ramp ran
  let t_half = $ramp / 2
  let v_half = -1
  let v_end = -1
  meas tran v_half find v(vddq) at=$&t_half
  meas tran v_end find v(vddq) at=$&t_read
  if v_end le 0
    set fail = 1
  end
  if abs(v_half / v_end - 0.5) gt 0.02
    set fail = 1
  end
  let currents[k] = i_read * 1e6
  let k = k + 1
end

if $fail = 0
  let ramp_10ns_ua = currents[0]
  let ramp_1us_ua = currents[1]
  let ramp_1ms_ua = currents[2]
  let bias_ua = minimum(currents)
  echo "ramp_10ns_ua = $&ramp_10ns_ua"
  echo "ramp_1us_ua = $&ramp_1us_ua"
  echo "ramp_1ms_ua = $&ramp_1ms_ua"
  echo "bias_ua = $&bias_ua"
else
  echo "startup: copy current not measured, figure withheld"
end
.endc
.end
