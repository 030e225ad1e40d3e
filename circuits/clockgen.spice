.subckt clockgen clk pd sh shb lat vddq vss

* EVALUATE PHASE
* phase is high while clk is low and pd is low. pd blocks the clock at the
* first gate, so nothing inside toggles in power-down.
xp_nor1 nor_mid pd vddq vddq sg13_lv_pmos w=8u l=0.13u
xp_nor2 phase clk nor_mid vddq sg13_lv_pmos w=8u l=0.13u
xn_nor1 phase clk vss vss sg13_lv_nmos w=1.5u l=0.13u
xn_nor2 phase pd vss vss sg13_lv_nmos w=1.5u l=0.13u

* LATCH DELAY
* Long-channel inverters set Dl. Their delay grows by half from fast_hot to
* slow_cold, so the nominal sits near 1.2 ns.
xp_dl1 dl1 phase vddq vddq sg13_lv_pmos w=0.3u l=1u
xn_dl1 dl1 phase vss vss sg13_lv_nmos w=0.3u l=1u
xp_dl2 dl2 dl1 vddq vddq sg13_lv_pmos w=0.3u l=1u
xn_dl2 dl2 dl1 vss vss sg13_lv_nmos w=0.3u l=1u
xp_dl3 dl3 dl2 vddq vddq sg13_lv_pmos w=0.3u l=1u
xn_dl3 dl3 dl2 vss vss sg13_lv_nmos w=0.3u l=1u
xp_lat lat dl3 vddq vddq sg13_lv_pmos w=2u l=0.13u
xn_lat lat dl3 vss vss sg13_lv_nmos w=1u l=0.13u

* TRACK DELAY
xp_dt1 dt1 lat vddq vddq sg13_lv_pmos w=0.3u l=2u
xn_dt1 dt1 lat vss vss sg13_lv_nmos w=0.3u l=2u
xp_dt2 dt2 dt1 vddq vddq sg13_lv_pmos w=0.3u l=2u
xn_dt2 dt2 dt1 vss vss sg13_lv_nmos w=0.3u l=2u
xp_dt3 track_n dt2 vddq vddq sg13_lv_pmos w=0.6u l=0.13u
xn_dt3 track_n dt2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* SAMPLE SWITCH DRIVE
* sh falls through the NMOS stack two gates after clk. The stack is 12 um for
* the 16 um switch: with 6 um the pedestal at the crossings spread from
* -2.2 mV (ff, wcs passives, 1.32 V, 125 C, held 0.2 V) to +1.9 mV (ss,
* 1.08 V, 125 C, held 0.4 V), with 12 um from -1.6 to +2.0 mV, and 20 um
* gained no more (-1.4 to +2.0 mV).
xp_sh1 sh phase vddq vddq sg13_lv_pmos w=2u l=0.13u
xp_sh2 sh track_n vddq vddq sg13_lv_pmos w=2u l=0.13u
xn_sh1 sh phase stack vss sg13_lv_nmos w=12u l=0.13u
xn_sh2 stack track_n vss vss sg13_lv_nmos w=12u l=0.13u
xp_shb shb sh vddq vddq sg13_lv_pmos w=6u l=0.13u
xn_shb shb sh vss vss sg13_lv_nmos w=3u l=0.13u
.ends clockgen
