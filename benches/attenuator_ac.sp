attenuator gain and input impedance with the S/H tracking

* SUPPLIES
vdd vddq 0 {vdd}
vss vss 0 0

* RAIL
* DC level of the sensed rail with a unit AC source, through a low source impedance
vrail rail_src 0 dc {vrail} ac 1
rrail rail_src rail 10

* PHASES
* S/H tracking and latch in reset, as DC bench levels through the driver's impedance
vsh sh_src 0 {vdd}
rsh sh_src sh 50
vshb shb_src 0 0
rshb shb_src shb 50
vlat lat_src 0 0
rlat lat_src lat 50

* THRESHOLD
vth vth_src 0 0.3
rth vth_src vth 5k

* BIAS
* 10 uA into a copy of the bias block's diode-connected reference device
ibias pbias 0 10u
xref pbias pbias vddq vddq sg13_lv_pmos w=8u l=1u

* DEVICE UNDER TEST
xcore rail vth sh shb lat pbias cmp vddq vss core

* Estimated wire loads, as in the sampler
xwire_vth vth vss cparasitic c=20f
xwire_pbias pbias vss cparasitic c=10f
xwire_cmp cmp vss cparasitic c=5f

* SR latch held in one state, away from its metastable point
.nodeset v(xcore.xlat.q)={vdd} v(xcore.xlat.qb)=0

.control
save v(rail) v(xcore.a) i(vrail)
ac dec 100 1k 1g

let gain = db(v(xcore.a) / v(rail))
let zin = abs(v(rail) / i(vrail))

* GAIN FLATNESS
* Largest departure from the gain at 1 kHz, up to 500 MHz. Every check is
* written to pass only on a number in range, so a NaN fails as well.
let gain_dc = 0
let flatness = -1
let zin_min = -1
meas ac gain_dc find gain at=1k
let departure = abs(gain - gain_dc)
meas ac flatness max departure from=1k to=500meg

* INPUT IMPEDANCE
meas ac zin_min min zin from=1k to=1g

let fail = 1
if gain_dc > -13
  if gain_dc < -11
    if flatness >= 0
      if zin_min > 0
        let fail = 0
      end
    end
  end
end

if fail = 0
  echo "flatness_db = $&flatness"
  echo "zin_min_ohm = $&zin_min"
else
  echo "attenuator_ac: gain or impedance not measured, figures withheld"
end
rusage time
.endc

.end
