.subckt attenuator rail a vss

* TOP LEG R1
* Three units above node a and one below, 40 kohm in all, draw 30 uA from the
* 1.2 V rail.
xr1a rail top1 vss rppd w=2u l=77u b=0   ; 38 squares plus contact heads, 2 um for matching
xr1b top1 top2 vss rppd w=2u l=77u b=0
xr1c top2 a vss rppd w=2u l=77u b=0

* BOTTOM LEG R2
xr2 a vss vss rppd w=2u l=77u b=0

* COMPENSATION
* C1 is split between a MIM capacitor and a PMOS gate capacitor. The MIM part
* matches Chold and C2, so both track the MIM corner. The gate part matches the
* rppd body capacitance and the switch and preamp capacitance, which do not
* follow the MIM corner. With C1 all MIM the gain moved 0.4 dB between the
* capacitor corners.
xc1 rail a cap_cmim w=6.8u l=6.8u                     ; 70 fF, (C2 + Chold) / 3
xc1_gate rail a rail rail sg13_lv_pmos w=3.6u l=1u    ; 45 fF in inversion, 42 fF with the rail at 0.8 V
xc2 a vss cap_cmim w=2u l=2u                          ; small, keeps the track decay short

.ends attenuator
