attenuator gain and input impedance with the S/H tracking, rail 0.8 to 1.6 V

* SUPPLIES
vdd vddq 0 {vdd}
vss vss 0 0

* RAIL
* DC level of the sensed rail with a unit AC source, through a low source
* impedance. The level is stepped in the control section.
vrail rail_src 0 dc {vrail} ac 1
rrail rail_src rail 10

* CLOCK AND POWER-DOWN
* clk held high through the driver's impedance, so the clock generator keeps
* the S/H tracking and the latch in reset
vclk clk_src 0 {vdd}
rclk clk_src clk 50
vpd pd_src 0 0
rpd pd_src pd 2k

* THRESHOLD
* tap 32 through the string's worst tap impedance
vth vth_src 0 0.3
xrtap vth_src vth vss rppd w=2u l=36u

* DEVICES UNDER TEST
xcore rail vth sh shb lat pbias cmp vddq vss core
xbias pd pbias vddq vss bias
xclock clk pd sh shb lat vddq vss clockgen

* WIRE LOADS
* Estimated wire loads, as in the sampler
xwire_vth vth vss cparasitic c=20f
xwire_sh sh vss cparasitic c=5f
xwire_shb shb vss cparasitic c=5f
xwire_lat lat vss cparasitic c=5f
xwire_pbias pbias vss cparasitic c=10f
xwire_pd pd vss cparasitic c=5f
xwire_clk clk vss cparasitic c=5f
xwire_cmp cmp vss cparasitic c=5f

* The bias has a zero-current state and the SR latch a metastable point,
* so both are steered to a settled state.
.nodeset v(pbias)={vdd - 0.55} v(xbias.nref)=0.2
.nodeset v(xcore.xlat_q)={vdd} v(xcore.xlat_qb)=0

.control
set fail = 0
let worst = -1
let zin_least = 1e30

foreach tag 08 10 12 14 16
  let level = $tag / 10
  alter vrail dc = $&level

  * OPERATING POINT
  * The bias must be on, the S/H tracking, the latch in reset and node a
  * divided down from the rail. The ratio itself is held by the model's gain
  * row, so a divider with a wrong ratio is still measured here and shows as
  * a departure. Every check here and below passes only on a number in
  * range, so a NaN fails as well.
  op
  let supply = v(vddq)
  let headroom = supply - v(pbias)
  let track = v(sh) / supply
  let reset_state = v(lat) / supply
  let ratio = v(xcore.a) / level
  let settled = 0
  if headroom gt 0.3
    if track gt 0.9
      if reset_state lt 0.1
        if ratio gt 0.15
          if ratio lt 0.5
            let settled = 1
          end
        end
      end
    end
  end
  if settled = 0
    echo "attenuator_ac: bias, phases or node a wrong at rail $&level V"
    set fail = 1
  end

  * GAIN AND INPUT IMPEDANCE
  ac dec 100 1k 1g
  let gain = db(v(xcore.a) / v(rail))
  let zin = abs(v(rail) / i(vrail))
  let gain_dc = 0
  meas ac gain_dc find gain at=1k
  let departure = abs(gain - gain_dc)
  let flatness = -1
  meas ac flatness max departure from=1k to=500meg
  let zin_min = -1
  meas ac zin_min min zin from=1k to=1g

  * The window only rejects a failed measurement. A wrong ratio is still
  * measured, so that it shows as a departure, and the ratio itself is held
  * by the model's gain row.
  let good = 0
  if gain_dc gt -20
    if gain_dc lt -6
      if flatness ge 0
        if zin_min gt 0
          let good = 1
        end
      end
    end
  end
  if good = 0
    echo "attenuator_ac: gain or impedance not measured at rail $&level V"
    set fail = 1
  else
    echo "flatness_rail_$tag = $&flatness"
    if flatness gt worst
      let worst = flatness
    end
    if zin_min lt zin_least
      let zin_least = zin_min
    end
  end
end
rusage time

if $fail = 0
  echo "flatness_db = $&worst"
  echo "zin_min_ohm = $&zin_least"
else
  echo "attenuator_ac: figures withheld"
end
.endc

.end
