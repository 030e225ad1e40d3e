Sweep sequencer in d_cosim, coarse sweep against a fixed comparator pattern

* Run from the project root once build/rtl/sequencer_cosim.vvp is built.

.param vddq=1.2

* STIMULUS

vclk clk_a 0 pulse(0 {vddq} 0 100p 100p 9.9n 20n)
vrst rst_n_a 0 pwl(0 0 30n 0 30.1n {vddq})
vstart start_a 0 pwl(0 0 45n 0 45.1n {vddq} 65n {vddq} 65.1n 0
+ 1105n 0 1105.1n {vddq} 1145n {vddq} 1145.1n 0)

* Counts due at taps 0 to 56: 12 0 11 1 9 3 7 5. Start is seen at the 60 ns edge, so the
* decision of period p (from 60 ns + 20 ns p) is held from 72 ns + 20 ns p.
vcmp cmp_a 0 pwl( 0 0 592n 0 592.1n {vddq} 832n {vddq} 832.1n 0 1072n 0 1072.1n {vddq} 1292n {vddq} 1292.1n 0
+ 1312n 0 1312.1n {vddq} 1332n {vddq} 1332.1n 0 1552n 0 1552.1n {vddq} 1732n {vddq} 1732.1n 0 1792n 0 1792.1n
+ {vddq} 1852n {vddq} 1852.1n 0 2032n 0 2032.1n {vddq} 2172n {vddq} 2172.1n 0 2272n 0 2272.1n {vddq} 2372n {vddq}
+ 2372.1n 0)

* SEQUENCER

.model in_bridge adc_bridge in_low={vddq/2} in_high={vddq/2} rise_delay=10p fall_delay=10p
.model out_bridge dac_bridge out_low=0 out_high={vddq} out_undef={vddq/2}
+ input_load=1f t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["build/rtl/sequencer_cosim.vvp"] delay=100p

ainputs [clk_a rst_n_a start_a cmp_a] [clk rst_n start cmp] in_bridge
aseq [clk rst_n start cmp] [pd_d busy_d valid_d index5_d index4_d index3_d index2_d index1_d
+ index0_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d tap63_d tap62_d
+ tap61_d tap60_d tap59_d tap58_d tap57_d tap56_d tap55_d tap54_d tap53_d tap52_d tap51_d tap50_d
+ tap49_d tap48_d tap47_d tap46_d tap45_d tap44_d tap43_d tap42_d tap41_d tap40_d tap39_d tap38_d
+ tap37_d tap36_d tap35_d tap34_d tap33_d tap32_d tap31_d tap30_d tap29_d tap28_d tap27_d tap26_d
+ tap25_d tap24_d tap23_d tap22_d tap21_d tap20_d tap19_d tap18_d tap17_d tap16_d tap15_d tap14_d
+ tap13_d tap12_d tap11_d tap10_d tap9_d tap8_d tap7_d tap6_d tap5_d tap4_d tap3_d tap2_d tap1_d
+ tap0_d] sequencer
aflags [pd_d busy_d valid_d index5_d index4_d index3_d index2_d index1_d index0_d count7_d count6_d
+ count5_d count4_d count3_d count2_d count1_d count0_d] [pd busy valid index5 index4 index3 index2
+ index1 index0 count7 count6 count5 count4 count3 count2 count1 count0] out_bridge
ataps [tap63_d tap62_d tap61_d tap60_d tap59_d tap58_d tap57_d tap56_d tap55_d tap54_d tap53_d
+ tap52_d tap51_d tap50_d tap49_d tap48_d tap47_d tap46_d tap45_d tap44_d tap43_d tap42_d tap41_d
+ tap40_d tap39_d tap38_d tap37_d tap36_d tap35_d tap34_d tap33_d tap32_d tap31_d tap30_d tap29_d
+ tap28_d tap27_d tap26_d tap25_d tap24_d tap23_d tap22_d tap21_d tap20_d tap19_d tap18_d tap17_d
+ tap16_d tap15_d tap14_d tap13_d tap12_d tap11_d tap10_d tap9_d tap8_d tap7_d tap6_d tap5_d tap4_d
+ tap3_d tap2_d tap1_d tap0_d] [tap63 tap62 tap61 tap60 tap59 tap58 tap57 tap56 tap55 tap54 tap53
+ tap52 tap51 tap50 tap49 tap48 tap47 tap46 tap45 tap44 tap43 tap42 tap41 tap40 tap39 tap38 tap37
+ tap36 tap35 tap34 tap33 tap32 tap31 tap30 tap29 tap28 tap27 tap26 tap25 tap24 tap23 tap22 tap21
+ tap20 tap19 tap18 tap17 tap16 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4
+ tap3 tap2 tap1 tap0] out_bridge

* TAP LINES

* Driving cell resistance and switch gate

rtap0 tap0 gate0 2k
ctap0 gate0 0 10f
rtap1 tap1 gate1 2k
ctap1 gate1 0 10f
rtap2 tap2 gate2 2k
ctap2 gate2 0 10f
rtap3 tap3 gate3 2k
ctap3 gate3 0 10f
rtap4 tap4 gate4 2k
ctap4 gate4 0 10f
rtap5 tap5 gate5 2k
ctap5 gate5 0 10f
rtap6 tap6 gate6 2k
ctap6 gate6 0 10f
rtap7 tap7 gate7 2k
ctap7 gate7 0 10f
rtap8 tap8 gate8 2k
ctap8 gate8 0 10f
rtap9 tap9 gate9 2k
ctap9 gate9 0 10f
rtap10 tap10 gate10 2k
ctap10 gate10 0 10f
rtap11 tap11 gate11 2k
ctap11 gate11 0 10f
rtap12 tap12 gate12 2k
ctap12 gate12 0 10f
rtap13 tap13 gate13 2k
ctap13 gate13 0 10f
rtap14 tap14 gate14 2k
ctap14 gate14 0 10f
rtap15 tap15 gate15 2k
ctap15 gate15 0 10f
rtap16 tap16 gate16 2k
ctap16 gate16 0 10f
rtap17 tap17 gate17 2k
ctap17 gate17 0 10f
rtap18 tap18 gate18 2k
ctap18 gate18 0 10f
rtap19 tap19 gate19 2k
ctap19 gate19 0 10f
rtap20 tap20 gate20 2k
ctap20 gate20 0 10f
rtap21 tap21 gate21 2k
ctap21 gate21 0 10f
rtap22 tap22 gate22 2k
ctap22 gate22 0 10f
rtap23 tap23 gate23 2k
ctap23 gate23 0 10f
rtap24 tap24 gate24 2k
ctap24 gate24 0 10f
rtap25 tap25 gate25 2k
ctap25 gate25 0 10f
rtap26 tap26 gate26 2k
ctap26 gate26 0 10f
rtap27 tap27 gate27 2k
ctap27 gate27 0 10f
rtap28 tap28 gate28 2k
ctap28 gate28 0 10f
rtap29 tap29 gate29 2k
ctap29 gate29 0 10f
rtap30 tap30 gate30 2k
ctap30 gate30 0 10f
rtap31 tap31 gate31 2k
ctap31 gate31 0 10f
rtap32 tap32 gate32 2k
ctap32 gate32 0 10f
rtap33 tap33 gate33 2k
ctap33 gate33 0 10f
rtap34 tap34 gate34 2k
ctap34 gate34 0 10f
rtap35 tap35 gate35 2k
ctap35 gate35 0 10f
rtap36 tap36 gate36 2k
ctap36 gate36 0 10f
rtap37 tap37 gate37 2k
ctap37 gate37 0 10f
rtap38 tap38 gate38 2k
ctap38 gate38 0 10f
rtap39 tap39 gate39 2k
ctap39 gate39 0 10f
rtap40 tap40 gate40 2k
ctap40 gate40 0 10f
rtap41 tap41 gate41 2k
ctap41 gate41 0 10f
rtap42 tap42 gate42 2k
ctap42 gate42 0 10f
rtap43 tap43 gate43 2k
ctap43 gate43 0 10f
rtap44 tap44 gate44 2k
ctap44 gate44 0 10f
rtap45 tap45 gate45 2k
ctap45 gate45 0 10f
rtap46 tap46 gate46 2k
ctap46 gate46 0 10f
rtap47 tap47 gate47 2k
ctap47 gate47 0 10f
rtap48 tap48 gate48 2k
ctap48 gate48 0 10f
rtap49 tap49 gate49 2k
ctap49 gate49 0 10f
rtap50 tap50 gate50 2k
ctap50 gate50 0 10f
rtap51 tap51 gate51 2k
ctap51 gate51 0 10f
rtap52 tap52 gate52 2k
ctap52 gate52 0 10f
rtap53 tap53 gate53 2k
ctap53 gate53 0 10f
rtap54 tap54 gate54 2k
ctap54 gate54 0 10f
rtap55 tap55 gate55 2k
ctap55 gate55 0 10f
rtap56 tap56 gate56 2k
ctap56 gate56 0 10f
rtap57 tap57 gate57 2k
ctap57 gate57 0 10f
rtap58 tap58 gate58 2k
ctap58 gate58 0 10f
rtap59 tap59 gate59 2k
ctap59 gate59 0 10f
rtap60 tap60 gate60 2k
ctap60 gate60 0 10f
rtap61 tap61 gate61 2k
ctap61 gate61 0 10f
rtap62 tap62 gate62 2k
ctap62 gate62 0 10f
rtap63 tap63 gate63 2k
ctap63 gate63 0 10f

.option noinit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100p 2600n
wrdata build/cosim_smoke.txt v(valid) index5 index4 index3 index2 index1 index0 count7 count6 count5 count4 count3 count2 count1 count0
meas tran tap8_rise when v(gate8)=0.6 rise=1
meas tran busy_fall when v(busy)=0.6 fall=1
meas tran pd_rise when v(pd)=0.6 rise=last
rusage time
.endc

.end
