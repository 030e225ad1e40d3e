bias start-up from a supply ramp

* SUPPLY AND CONTROL
* VDDQ ramps from 0 V over 1 us with pd held low, so every node starts at
* the zero-current state.
vdd vddq 0 pwl(0 0 1u {vdd})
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
tran 2n 2u uic
rusage time
let i_start = -1
meas tran i_start find i(vsense) at=2u
if i_start gt -0.5
  let bias_ua = i_start * 1e6
  echo "bias_ua = $&bias_ua"
else
  echo "startup: copy current not measured, figure withheld"
end
.endc
.end
