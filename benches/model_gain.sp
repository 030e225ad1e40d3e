attenuator DC ratio with the S/H tracking, rail 0.8 to 1.6 V

* SUPPLIES
vdd vddq 0 {vdd}
vss vss 0 0

* RAIL
vrail rail_src 0 dc {vrail}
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
save v(rail) v(xcore.a) v(vddq) v(pbias) v(sh) v(lat) i(vrail)

* RATIO
* Node a against the rail pin over the rail's range, fitted through zero,
* as the model scales the rail. The bias must be on, the S/H tracking and the
* latch in reset at every level.
dc vrail 0.8 1.6 0.1
rusage time
let ratio = v(xcore.a) / v(rail)
let headroom = minimum(v(vddq) - v(pbias))
let track = minimum(v(sh) / v(vddq))
let reset_state = maximum(v(lat) / v(vddq))
let fitted = mean(v(xcore.a) * v(rail)) / mean(v(rail) * v(rail))
let resistance = mean(v(rail) / abs(i(vrail)))
let low = minimum(ratio)
let high = maximum(ratio)
let good = 0
if headroom gt 0.3
  if track gt 0.9
    if reset_state lt 0.1
      if fitted gt 0.1
        if fitted lt 0.5
          let good = 1
        end
      end
    end
  end
end
if good = 1
  echo "attenuator_gain = $&fitted"
  echo "ratio_least = $&low"
  echo "ratio_most = $&high"
  echo "rail_resistance_ohm = $&resistance"
else
  echo "gain: bias, phases or node a wrong, figure withheld"
end
.endc

.end
