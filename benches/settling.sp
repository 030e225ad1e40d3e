core settling with the bench bounce

* SUPPLIES
vdd vddq 0 {vdd}

* RAIL BOUNCE
* The sweep's bounce and phase: 150 mV at 5/12 of the sample rate, samples
* 1.5 degrees past multiples of 30 degrees
.param fbounce={50e6 * 5 / 12}
vrail rail_src 0 sin({vrail} 0.15 {fbounce} 0 0 -74.25)
rrail rail_src rail 10

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50
vpd pd 0 0

* THRESHOLD
* tap 32 through the string's worst tap impedance
vth vth_src 0 0.3
xrtap vth_src vth 0 rppd w=2u l=36u

xcore rail vth sh shb lat pbias cmp vddq 0 core
xbias pd pbias vddq 0 bias
xclock clk pd sh shb lat vddq 0 clockgen

.nodeset v(xcore.xlat_q)=0 v(xcore.xlat_qb)={vdd}

.control
save v(xcore.held) v(rail_src) v(sh) v(lat) v(vddq)
tran 20p 560n
rusage time
let half = v(vddq)[0] / 2
set fail = 0

* SAMPLES
* Error of each held sample against rail/4 at its sampling instant, for the
* twelve phases after the bias has settled. The rail is read at its source,
* because the pin carries the drop of the attenuator's current in the 10 ohm.
* held is read 100 ps before lat rises, before any kickback from the latch.
* The spread removes the pedestal and the ratio error and leaves what the
* previous sample left behind.
let errors = vector(12)
let k = 0
while k lt 12
  let t_from = 300n + k * 20n
  let t_sample = -1
  meas tran t_sample when v(sh)=$&half fall=1 td=$&t_from
  let t_latch = -1
  meas tran t_latch when v(lat)=$&half rise=1 td=$&t_from
  let measured = 0
  if t_sample gt t_from
    if t_latch gt t_sample + 200p
      if t_latch lt t_from + 20n
        let measured = 1
      end
    end
  end
  if measured = 0
    set fail = 1
    let t_latch = t_from + 10n
    let t_sample = t_from + 10n
  end
  let t_hold = t_latch - 100p
  let v_rail = -1
  let v_held = -1
  meas tran v_rail find v(rail_src) at=$&t_sample
  meas tran v_held find v(xcore.held) at=$&t_hold
  if v_rail lt 0
    set fail = 1
  end
  if v_held lt 0
    set fail = 1
  end
  let errors[k] = (v_held - v_rail / 4) * 1e3
  let k = k + 1
end

if $fail = 0
  let k = 0
  while k lt 12
    let error_mv = errors[k]
    echo "error_mv_$&k = $&error_mv"
    let k = k + 1
  end
  let spread_mv = maximum(errors) - minimum(errors)
  echo "spread_mv = $&spread_mv"
else
  echo "settling: sample, latch edge or held value not measured, figures withheld"
end
.endc
.end
