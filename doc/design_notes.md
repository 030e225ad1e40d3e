# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic unless a note says otherwise.

## Bias

- The first beta multiplier had NMOS of W/L 1 and 5 and drew 25 to 80 uA a branch instead of 10 uA. The devices sat in strong inversion, where the current goes as 1/(beta R^2). We widened the NMOS to 40u/2u and 160u/2u, so they run in weak inversion and the current is n kT/q ln 4 / R, and set rset to 44 um (about 5.7 kohm).
- A start-up that sensed nref with an inverter stayed on at tt and slow_cold, because nref sits at only 0.19 to 0.27 V and the sense NMOS never overcame its pull-up. The kick then added current in normal operation. The start-up now senses a small copy of the loop current against a long bleed NMOS, and a PMOS kicks nref only while that copy is absent. pd disables the kick.
- In power-down the quiet supply drew 104 nA at tt. The low-threshold 160 um NMOS leaks about 0.65 nA/um at Vgs = 0, and its drain was held at VDDQ by the power-down pull-up on pbias. An NMOS switch in series with rset now opens its source in power-down, and the whole sampler draws 10 nA.

## Clock generator

- The clock inverter at the input toggled in power-down. The clock is now gated by pd in the first NOR, so nothing inside toggles while the sampler is off.
- With delay inverters of 2 um and 3 um length, Dl came out at 3 ns and the track delay so long that sh fell 750 ps after the clock edge, when track_n finally rose. Lengths of 1 um (Dl) and 2 um (Dt) give Dl of 1.2 ns and Dt of 2.0 ns at tt.

## Attenuator and sample-and-hold

- An all-MIM C1 made the flatness depend on the capacitor corner, because the rppd body capacitance, the switch junctions and the preamp input do not follow the MIM corner. The gain moved by 0.22 dB between cap_bcs and cap_wcs. C1 is now a MIM part equal to (C2 + Chold)/3 and a PMOS gate capacitor for the fixed part, which cut the spread between capacitor corners to under 0.02 dB.
- The preamp pair's Miller capacitance loaded node a through the tracking switch up to the preamp's output pole. The attenuator dipped near 90 MHz and missed the flatness row at slow_cold (0.52 dB). Capacitors of 19 fF from each preamp input to the opposite output cancel it, and slow_cold now reads 0.17 dB. Wired the wrong way (each input to its own drain) they gave 1.46 dB.
- A dummy of exactly half the switch width left +2.6 to +3.5 mV of pedestal. The switch leaves about 45 percent of its channel charge on held, and shb lags sh by one inverter (29 ps at tt), so the dummy turns on after the switch has opened and takes charge from held alone. A 45 percent dummy (3.6 um) gives -0.8 to +1.4 mV at every corner and crossing run. The trim holds only while shb lags sh: with aligned phases the pedestal at fast_hot and 0.2 V held reads 2.5 mV for a 50 ps edge.

## Preamplifier and latch

- With 15 kohm loads the preamp pair fell into triode at fast_hot and vcm 0.2 V (Vsd minus Vdsat of -75 mV, gain 2). The bias is PTAT, so the tail runs at 25, 41 and 67 uA at slow_cold, tt and fast_hot, and the output common mode follows it. The loads are now 10.9 kohm, which leaves 40 mV of margin at fast_hot.
- The gain budget of 6 is not reached with resistive loads. The gain is gm/Id times the output common mode, and at 125 C with the common mode capped near 0.33 V by the pair's headroom it stays at or below about 3.8. The gain is 3.4 to 3.6 at the three corners, and the offset row is met by a larger latch instead. NMOS sinks taking half the pair current with 30 kohm loads reached a gain of 6 in a scratch run, but that changes the architecture and needs its own review.
- PMOS fingers wider than about 10 um fall in a model bin with a threshold about 90 mV higher (Vsg of 0.593 V against 0.507 V at slow_cold for one 24 um finger). The pair uses four fingers of 6 um.
- The first latch had 9 mV of offset sigma, dominated by the 0.2 um2 cross-coupled NMOS, and the comparator reached 2.8 mV at tt. A larger input pair and 2 um2 cross-coupled NMOS bring the latch to 5.5 mV and the comparator to 2.1 mV. A longer cross-coupled PMOS made it worse (12.6 mV), because it regenerates later.
- Kickback from the latch input lifts the preamp outputs by 130 to 190 mV when lat rises. It leaves the trip point between 2.6 mV below and 0.4 mV above the held value at the comparator input, against the plan's 0.5 mV for systematic offset. At ss, 1.08 V and 125 C the first decision after the operating point was wrong, and the later ones were right.

## Sequencer

- Icarus refuses automatic variables declared inside always blocks, so they were moved to module level.
- With rst_n starting at 0 there was no falling edge of reset at time 0 and the first idle check saw unknown outputs. The smoke bench now starts reset unknown and asserts it at 1 ns.

## Benches

- The sweep's operating point failed at slow_cold and fell back to a transient one at tt. XSPICE bridges read 0 until the sequencer's first event, so the operating point had pd low and no tap selected, with vth floating on the preamp input. A power-on pulse in the bench now holds pd high through the operating point, as reset does on chip, and the operating point converges by gmin stepping.
- The settling deck started its least error at 1 mV, so at slow_cold, where every error lies above 1 mV, it reported a spread of 1.04 mV instead of 0.36 mV. The least and greatest errors now start from the first sample, and the comparisons use lt and gt.

## Crossings

Each block's shortest bench was also run once at the crossings that the specification's ranges allow (ss at 1.08 V and 125 C, ff at 1.08 V and 125 C, ff at 1.32 V and -40 C, sf, fs, ss with bcs passives at slow_cold, ff with wcs passives at fast_hot). The attenuator and S/H stayed within both rows everywhere (flatness at most 0.46 dB before the neutralization, pedestal -0.8 to +1.4 mV). The bias started at every crossing (8.1 to 15.5 uA). The clock generator kept Dl between 0.8 and 2.0 ns and Dt between 1.4 and 3.4 ns, with sh falling in 33 to 74 ps. At ss, 1.08 V and 125 C the comparator's first decision after the operating point was wrong, as noted above, and every later decision was right. The string DAC was not run at the crossings.
