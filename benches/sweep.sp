sampler coarse sweep with the sequencer in d_cosim

* SUPPLIES AND REFERENCES
vdd vddq 0 {vdd}
vreflo reflo 0 {vreflo}
vrefhi refhi 0 {vrefhi}

* RAIL BOUNCE
* 150 mV at 5/12 of the sample rate, so twelve decisions visit twelve phases
* 30 degrees apart. sample_phase puts every sampling instant that far past a
* multiple of 30 degrees. At 1.5 degrees no sample ties with tap 32, and a
* common shift of 7.0 mV at the comparator is needed to take a count more
* than one from its ideal. At 15 degrees, the worst phase, 1.5 mV is enough.
* The control section sets the bounce's phase from the sh edge that it
* measures, because sh falls 0.12 to 0.2 ns after the falling clk edge
* depending on the corner.
.param fbounce={50e6 * 5 / 12}
.param sample_phase=1.5
vrail rail_src 0 sin({vrail} 0.15 {fbounce} 0 0 0)
rrail rail_src rail 10

* The control section reads the bounce's settings from these nodes.
vrail_centre rail_centre 0 {vrail}
vfbounce fbounce 0 {fbounce}
vsample_phase sample_phase 0 {sample_phase}

* CLOCK, RESET AND START
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50
vrst rst_n_a 0 pwl(0 0 30n 0 30.1n {vdd})
* start is seen at the 60 ns edge, which releases pd
vstart start_a 0 pwl(0 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0)

* SEQUENCER
* Every bridge has its own delay and edges, because XSPICE would otherwise
* add 1 ns.
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0
+ input_load=1f t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay=100p

ainputs [clk rst_n_a start_a cmp] [clk_d rst_n_d start_d cmp_d] in_bridge
aseq [clk_d rst_n_d start_d cmp_d] [pd_d busy_d valid_d index5_d index4_d index3_d index2_d
+ index1_d index0_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ tap63_d tap62_d tap61_d tap60_d tap59_d tap58_d tap57_d tap56_d tap55_d tap54_d tap53_d
+ tap52_d tap51_d tap50_d tap49_d tap48_d tap47_d tap46_d tap45_d tap44_d tap43_d tap42_d
+ tap41_d tap40_d tap39_d tap38_d tap37_d tap36_d tap35_d tap34_d tap33_d tap32_d tap31_d
+ tap30_d tap29_d tap28_d tap27_d tap26_d tap25_d tap24_d tap23_d tap22_d tap21_d tap20_d
+ tap19_d tap18_d tap17_d tap16_d tap15_d tap14_d tap13_d tap12_d tap11_d tap10_d tap9_d tap8_d
+ tap7_d tap6_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d] sequencer
aflags [pd_d busy_d valid_d index5_d index4_d index3_d index2_d index1_d index0_d count7_d
+ count6_d count5_d count4_d count3_d count2_d count1_d count0_d] [pd_line busy valid index5
+ index4 index3 index2 index1 index0 count7 count6 count5 count4 count3 count2 count1 count0]
+ out_bridge
ataps [tap63_d tap62_d tap61_d tap60_d tap59_d tap58_d tap57_d tap56_d tap55_d tap54_d tap53_d
+ tap52_d tap51_d tap50_d tap49_d tap48_d tap47_d tap46_d tap45_d tap44_d tap43_d tap42_d
+ tap41_d tap40_d tap39_d tap38_d tap37_d tap36_d tap35_d tap34_d tap33_d tap32_d tap31_d
+ tap30_d tap29_d tap28_d tap27_d tap26_d tap25_d tap24_d tap23_d tap22_d tap21_d tap20_d
+ tap19_d tap18_d tap17_d tap16_d tap15_d tap14_d tap13_d tap12_d tap11_d tap10_d tap9_d tap8_d
+ tap7_d tap6_d tap5_d tap4_d tap3_d tap2_d tap1_d tap0_d] [tap63_line tap62_line tap61_line
+ tap60_line tap59_line tap58_line tap57_line tap56_line tap55_line tap54_line tap53_line
+ tap52_line tap51_line tap50_line tap49_line tap48_line tap47_line tap46_line tap45_line
+ tap44_line tap43_line tap42_line tap41_line tap40_line tap39_line tap38_line tap37_line
+ tap36_line tap35_line tap34_line tap33_line tap32_line tap31_line tap30_line tap29_line
+ tap28_line tap27_line tap26_line tap25_line tap24_line tap23_line tap22_line tap21_line
+ tap20_line tap19_line tap18_line tap17_line tap16_line tap15_line tap14_line tap13_line
+ tap12_line tap11_line tap10_line tap9_line tap8_line tap7_line tap6_line tap5_line tap4_line
+ tap3_line tap2_line tap1_line tap0_line] out_bridge

* DRIVING CELLS
* 2 kohm on each tap line stands for the standard cell that drives it. pd
* comes from the kit's OR gate.
* The bridges read 0 until the sequencer's first event, which would leave the
* operating point with pd low and no tap selected, so vth floats and the
* operating point fails. A power-on pulse into the gate's other input holds
* pd high through it, as reset does on chip.
vpor por 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
xpd pd pd_line por vddq 0 sg13g2_or2_1
rtap0 tap0_line tap0 2k
rtap1 tap1_line tap1 2k
rtap2 tap2_line tap2 2k
rtap3 tap3_line tap3 2k
rtap4 tap4_line tap4 2k
rtap5 tap5_line tap5 2k
rtap6 tap6_line tap6 2k
rtap7 tap7_line tap7 2k
rtap8 tap8_line tap8 2k
rtap9 tap9_line tap9 2k
rtap10 tap10_line tap10 2k
rtap11 tap11_line tap11 2k
rtap12 tap12_line tap12 2k
rtap13 tap13_line tap13 2k
rtap14 tap14_line tap14 2k
rtap15 tap15_line tap15 2k
rtap16 tap16_line tap16 2k
rtap17 tap17_line tap17 2k
rtap18 tap18_line tap18 2k
rtap19 tap19_line tap19 2k
rtap20 tap20_line tap20 2k
rtap21 tap21_line tap21 2k
rtap22 tap22_line tap22 2k
rtap23 tap23_line tap23 2k
rtap24 tap24_line tap24 2k
rtap25 tap25_line tap25 2k
rtap26 tap26_line tap26 2k
rtap27 tap27_line tap27 2k
rtap28 tap28_line tap28 2k
rtap29 tap29_line tap29 2k
rtap30 tap30_line tap30 2k
rtap31 tap31_line tap31 2k
rtap32 tap32_line tap32 2k
rtap33 tap33_line tap33 2k
rtap34 tap34_line tap34 2k
rtap35 tap35_line tap35 2k
rtap36 tap36_line tap36 2k
rtap37 tap37_line tap37 2k
rtap38 tap38_line tap38 2k
rtap39 tap39_line tap39 2k
rtap40 tap40_line tap40 2k
rtap41 tap41_line tap41 2k
rtap42 tap42_line tap42 2k
rtap43 tap43_line tap43 2k
rtap44 tap44_line tap44 2k
rtap45 tap45_line tap45 2k
rtap46 tap46_line tap46 2k
rtap47 tap47_line tap47 2k
rtap48 tap48_line tap48 2k
rtap49 tap49_line tap49 2k
rtap50 tap50_line tap50 2k
rtap51 tap51_line tap51 2k
rtap52 tap52_line tap52 2k
rtap53 tap53_line tap53 2k
rtap54 tap54_line tap54 2k
rtap55 tap55_line tap55 2k
rtap56 tap56_line tap56 2k
rtap57 tap57_line tap57 2k
rtap58 tap58_line tap58 2k
rtap59 tap59_line tap59 2k
rtap60 tap60_line tap60 2k
rtap61 tap61_line tap61 2k
rtap62 tap62_line tap62 2k
rtap63 tap63_line tap63 2k

.include circuits/sampler.spice
xdut rail reflo refhi clk pd
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39
+ tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55
+ tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63
+ cmp vddq 0 sampler

.nodeset v(xdut.xcore.xlat_q)=0 v(xdut.xcore.xlat_qb)={vdd}

.control
save v(valid) v(busy) v(pd) v(cmp) v(vddq) v(xdut.sh) v(xdut.lat) v(tap8)
+ v(xdut.xcore.held) v(xdut.vth) v(rail_centre) v(fbounce) v(sample_phase)
+ v(index5) v(index4) v(index3) v(index2) v(index1) v(index0)
+ v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
set fail = 0

* SAMPLING INSTANT
* The run pauses at 120 ns, two samples after pd is released at the 60 ns
* edge, and the bounce is moved to its phase before it goes on. The clock
* generator alone times sh, so the later samples fall where these do. The
* sequencer runs in d_cosim, which cannot be started twice in one session,
* so the run is paused rather than repeated.
stop when time gt 120e-9
tran 20p 2560n
let half = v(vddq)[0] / 2
let t_sh = -1
meas tran t_sh when v(xdut.sh)=$&half fall=1 td=100n
if t_sh lt 100n
  set fail = 1
end
let centre = v(rail_centre)[0]
let frequency = v(fbounce)[0]
let phase = v(sample_phase)[0] - 360 * frequency * t_sh
let phase = phase - 360 * floor(phase / 360)
set bounce_phase = $&phase
alter vrail sin = [ $&centre 0.15 $&frequency 0 0 $&phase ]
delete all
resume
rusage time
let half = v(vddq)[0] / 2

* The phase that the samples took, from an sh edge late in the sweep
let t_sh = -1
meas tran t_sh when v(xdut.sh)=$&half fall=1 td=2000n
if t_sh lt 2000n
  set fail = 1
end
let phase = 360 * frequency * t_sh + $bounce_phase
let phase = phase - 30 * floor(phase / 30)
if $fail = 0
  echo "sample_phase_deg = $&phase"
else
  echo "sweep: sh edge not found, sample_phase_deg withheld"
end

* TAP CHANGE
* Tap 8 must move while the S/H tracks, well before the next sample
let t_tap8 = -1
meas tran t_tap8 when v(tap8)=$&half rise=1
let sh_at_tap8 = -1
meas tran sh_at_tap8 find v(xdut.sh) at=$&t_tap8
let t_next_sample = -1
meas tran t_next_sample when v(xdut.sh)=$&half fall=1 td=$&t_tap8
let measured = 0
if t_tap8 gt 0
  if sh_at_tap8 ge 0
    if t_next_sample gt t_tap8
      let measured = 1
    end
  end
end
if measured = 1
  let tap_settle_ns = (t_next_sample - t_tap8) * 1e9
  let tap_in_track = sh_at_tap8 / half / 2
  echo "tap_settle_ns = $&tap_settle_ns"
  echo "tap_in_track = $&tap_in_track"
else
  echo "sweep: tap 8 edge or next sample not found, tap figures withheld"
end

* DECISIONS
* held and vth 100 ps before every lat rise, where the comparator reads
* them. The report assigns each to its tap. pd rises at the end of the sweep,
* and the last lat rise lies about 8 ns before it.
let t_stop = -1
meas tran t_stop when v(pd)=$&half rise=1 td=100n
if t_stop lt 100n
  set fail = 1
end
if $fail = 0
  echo "time held vth" > sweep_decisions.txt
  let t_from = 0
  let t_next = 0
  while t_next lt t_stop
    let t_lat = -1
    meas tran t_lat when v(xdut.lat)=$&half rise=1 td=$&t_from
    if t_lat gt t_from
      let t_edge = t_lat - 100e-12
      let held = -1
      let vth = -1
      meas tran held find v(xdut.xcore.held) at=$&t_edge
      meas tran vth find v(xdut.vth) at=$&t_edge
      echo "$&t_edge $&held $&vth" >> sweep_decisions.txt
      let t_from = t_lat + 1e-9
      let t_next = t_lat + 20e-9
    else
      echo "sweep: a lat edge is missing after $&t_from s"
      let t_next = t_stop
    end
  end
else
  echo "sweep: sampling instant or end of the sweep not found, decisions not written"
end

set wr_singlescale
set wr_vecnames
wrdata sweep_out.txt v(valid) v(index5) v(index4) v(index3) v(index2) v(index1) v(index0) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
.endc
.end
