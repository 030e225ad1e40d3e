string tap error and settling after a tap change

* SUPPLIES AND REFERENCES
vdd vddq 0 {vdd}
vss vss 0 0
vreflo reflo_src 0 {vreflo}
rreflo reflo_src reflo 10
vrefhi refhi_src 0 {vrefhi}
rrefhi refhi_src refhi 10

* TAP LINES
* Taps 0, 32 and 63 are selected in turn for 20 ns each, then tap 48 and at
* 80 ns tap 56. Each line runs through the 2 kohm of a driving cell with
* 100 ps edges, and the idle lines share one low driver.
vtap0 tap0_src 0 pwl(0 {vdd} 19.95n {vdd} 20.05n 0)
rtap0 tap0_src tap0 2k
vtap32 tap32_src 0 pwl(0 0 19.95n 0 20.05n {vdd} 39.95n {vdd} 40.05n 0)
rtap32 tap32_src tap32 2k
vtap63 tap63_src 0 pwl(0 0 39.95n 0 40.05n {vdd} 59.95n {vdd} 60.05n 0)
rtap63 tap63_src tap63 2k
vtap48 tap48_src 0 pwl(0 0 59.95n 0 60.05n {vdd} 79.95n {vdd} 80.05n 0)
rtap48 tap48_src tap48 2k
vtap56 tap56_src 0 pwl(0 0 79.95n 0 80.05n {vdd})
rtap56 tap56_src tap56 2k
vtapoff tapoff_src 0 0
rtapoff tapoff_src tapoff 2k

* DEVICE UNDER TEST
xdac reflo refhi
+ tap0 tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tap32 tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tapoff tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tap48 tapoff tapoff tapoff tapoff tapoff tapoff tapoff
+ tap56 tapoff tapoff tapoff tapoff tapoff tapoff tap63
+ vth vss dac

* LOAD
* The vth wire and the preamp's input gate, about 60 fF with its source
* held by the tail
xwire_vth vth vss cparasitic c=20f
xgate_vth vth vss cparasitic c=60f

.control
save v(vth) v(reflo) v(refhi)
tran 10p 120n
set fail = 0

* STATIC ERROR
* Each tap is read at the end of its 20 ns against reflo + k (refhi - reflo) / 64
* on the string's own terminals.
let worst = -1
let slot = 0
foreach tap 0 32 63
  let tk = slot * 20e-9 + 19.9e-9
  let level = -1
  let low = -1
  let high = -1
  meas tran level find v(vth) at=$&tk
  meas tran low find v(reflo) at=$&tk
  meas tran high find v(refhi) at=$&tk
  let measured = 0
  if level gt 0
    if low gt 0
      if high gt low
        let measured = 1
      end
    end
  end
  if measured = 1
    let error = abs(level - low - $tap * (high - low) / 64) * 1e3
    echo "tap_error_$tap = $&error"
    if error gt worst
      let worst = error
    end
  else
    set fail = 1
  end
  let slot = slot + 1
end

* SETTLING
* Tap 48 to tap 56 at 80 ns, a step of 25 mV. The error 5 ns after the
* change is taken against the level 40 ns after it.
let early = -1
let final = -1
meas tran early find v(vth) at=85n
meas tran final find v(vth) at=119.9n
let step = -1
meas tran step find v(vth) at=79.9n
let settle_error = -1
let step_mv = -1
if early gt 0
  if final gt 0
    if step gt 0
      let settle_error = abs(early - final) * 1e3
      let step_mv = (final - step) * 1e3
    end
  end
end
if step_mv lt 20
  set fail = 1
end
if settle_error lt 0
  set fail = 1
end

if $fail = 0
  echo "settle_error_mv = $&settle_error"
  echo "step_mv = $&step_mv"
  echo "tap_error_mv = $&worst"
else
  echo "string: tap level not measured, figures withheld"
end
rusage time
.endc

.end
