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
* C1 is split between MIM units and a PMOS gate capacitor. The MIM part
* tracks Chold and C2 over the capacitor corners, and the gate part stands for
* the rppd body, switch and preamp capacitance, which do not follow them. With
* C1 all MIM the gain moved 0.4 dB between the capacitor corners.
* Twelve 2 um units are connected, trimmed on the extracted core. The drawn
* array has four more as spares, so the trim moves in steps of 6.3 fF, about
* 0.2 dB at 500 MHz. The top plates sit on node a and the bottom plates on
* the rail, which keeps the bottom plate's capacitance to the substrate off a.
xc1_1 a rail cap_cmim w=2u l=2u
xc1_2 a rail cap_cmim w=2u l=2u
xc1_3 a rail cap_cmim w=2u l=2u
xc1_4 a rail cap_cmim w=2u l=2u
xc1_5 a rail cap_cmim w=2u l=2u
xc1_6 a rail cap_cmim w=2u l=2u
xc1_7 a rail cap_cmim w=2u l=2u
xc1_8 a rail cap_cmim w=2u l=2u
xc1_9 a rail cap_cmim w=2u l=2u
xc1_10 a rail cap_cmim w=2u l=2u
xc1_11 a rail cap_cmim w=2u l=2u
xc1_12 a rail cap_cmim w=2u l=2u
xc1_gate rail a rail rail sg13_lv_pmos w=3.6u l=1u  ; 44 fF in inversion, 41 fF with the rail at 0.8 V
xc2 a vss cap_cmim w=2u l=2u  ; one unit, keeps the track decay short

.ends attenuator
