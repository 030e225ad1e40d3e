.subckt attenuator rail a vss

* TOP LEG R1
* Three units above node a and one below, 40 kohm in all, draw 30 uA from the
* 1.2 V rail. Each unit's body capacitance to the substrate sits at its ends,
* so the joints of the top leg load it and the gain dips from about 30 MHz.
* With 2 by 77 um units the dip reached 0.3 to 0.45 dB near 100 MHz on the
* extracted core. Units of 1 by 38.5 um have a quarter of the body and cut
* it to about 0.2 dB, for about twice the mismatch of the ratio.
xr1a rail top1 vss rppd w=1u l=38.5u b=0   ; 38 squares plus contact heads
xr1b top1 top2 vss rppd w=1u l=38.5u b=0
xr1c top2 a vss rppd w=1u l=38.5u b=0

* BOTTOM LEG R2
xr2 a vss vss rppd w=1u l=38.5u b=0

* COMPENSATION
* C1 is split between MIM units and a PMOS gate capacitor. The MIM part
* tracks Chold and C2 over the capacitor corners, and the gate part stands for
* the rppd body, switch and preamp capacitance, which do not follow them. With
* C1 all MIM the gain moved 0.4 dB between the capacitor corners.
* Sixteen 2 um units and a 4.3 um gate read 0.20, 0.27 and 0.19 dB at tt,
* slow_cold and fast_hot on the extracted core, worst with the rail at 1.6 V.
* A wider gate lifts the fast bounce's crest at slow_cold and 1.45 V.
* The top plates sit on node a and the bottom plates on the rail, which keeps
* the bottom plate's capacitance to the substrate off a.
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
xc1_13 a rail cap_cmim w=2u l=2u
xc1_14 a rail cap_cmim w=2u l=2u
xc1_15 a rail cap_cmim w=2u l=2u
xc1_16 a rail cap_cmim w=2u l=2u
xc1_gate rail a rail rail sg13_lv_pmos w=4.3u l=1u  ; about 53 fF in inversion, scaled from 44 fF at 3.6 um
* C2 is sized for the sample, not the divider. It brings node a to about the
* capacitance of held, near 300 fF each with the switch open, so the switch's
* channel charge splits evenly between them at any edge rate, and the
* half-size dummy cancels it at every corner and held value. C1 grows with it
* by a third.
xc2_1 a vss cap_cmim w=4.1u l=4.1u
xc2_2 a vss cap_cmim w=4.1u l=4.1u
xc2_3 a vss cap_cmim w=4.1u l=4.1u
xc2_4 a vss cap_cmim w=4.1u l=4.1u

.ends attenuator
