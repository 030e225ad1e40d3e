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

- The flatness row held only with the rail at 1.2 V. With the bench sweeping the rail from 0.8 to 1.6 V, slow_cold reads 0.93 dB at 1.6 V, because the NMOS switch's resistance rises from about 300 ohm with node a at 0.3 V to about 720 ohm at 0.4 V, and the PMOS of the gate is off over the whole held range. Three attempts were recorded on the schematic, each with C1 re-trimmed:
  - an 8 um switch (the present one): pedestal -1.3 to +0.95 mV at the three corners, flatness 0.71 dB at slow_cold and 1.6 V;
  - a 16 um switch with the dummy at 7.2 um and at 6 um: flatness within 0.35 dB at every level, but pedestal +0.4 to +5.1 mV and -9.4 to -0.5 mV, so no dummy width brings every corner and held value within 2 mV;
  - a 12 um switch with a 5.1 um dummy: flatness 0.44 dB at 1.6 V and slow_cold, pedestal -2.8 to +1.7 mV.
  Capacitors from the rail to the joints of the top leg, and a C1 of MIM only, did not reduce the spread between rail levels. A longer switch has a lower threshold but a larger product of channel charge and resistance, so the length stays at 0.13 um. The row stayed open at slow_cold with the rail at 1.6 V, and a bootstrapped switch was tried next. A trial outside the project, with the switch gate held at node a plus 0.85 VDDQ, kept a 4 um switch within 0.5 dB over the whole rail range at every corner, and a transistor bootstrap with a 3 um switch and a 2 um dummy gave a pedestal of -1.3 to +1.9 mV. Its AC operating point cannot hold the bootstrap capacitor's charge, so the flatness bench must become a transient one first, and the change needs its own review.
- A bootstrapped switch was then tried as a fourth attempt. Cb of 150 fF charges to vddq in hold and lifts the gate of a 4 um switch to a plus about 0.8 vddq in track, with a cascoded pull-down on shb and the PMOS wells on the top plate. Because the AC operating point leaves Cb empty, the flatness was measured by a transient with seven 2 mV tones from 10 to 500 MHz on the rail after one hold phase, against the DC gain from two operating points. The same transient on the present core reads 1.31 dB at slow_cold and 1.6 V, against 1.25 dB from the AC bench.
  - Added as a schematic to the extracted core, it met the flatness with the gate capacitor at 4 um (0.41 dB at worst) and the pedestal with a 4 um dummy (-1.69 to +1.59 mV).
  - Drawn and extracted, the gate carried 25 fF of wiring, and slow_cold at 1.6 V rose to 0.75 dB at 500 MHz with C1 re-trimmed. A 300 fF Cb brought it to 0.40 dB, and 300 fF with an 8 um switch to 0.19 dB.
  - The drawn version missed the pedestal by far: -5 to -10 mV with the 4 um switch, and -13 to -31 mV with a 6 um switch and 300 fF. The gate's swing is a plus 0.8 vddq, so it couples onto held (0.8 fF in the drawing) by an amount that follows held, and the dummy's channel charge falls as held rises while the bootstrapped switch's stays constant. The pedestal then spreads by 6.7 mV between held values of 0.2 and 0.4 V at fast_hot, which no dummy width brings within 2 mV.
  The drawn attempt was taken back out. A bootstrapped switch needs a dummy whose charge follows held in the same way, for example a dummy driven from a second bootstrapped phase.
- A fifth attempt met the row on the extracted core. Two causes were separated first, in scratch runs on the extracted netlist with one element changed at a time:
  - The gain dipped by 0.3 to 0.45 dB near 100 MHz at every level and corner. Each rppd unit's body capacitance sits at its ends, so the joints of the top leg load it. The preamp's input capacitance adds a part that grows with the level: it rises by about 18 fF as held goes from 0.2 to 0.3 V against the 0.3 V threshold, because the held-side device stops following its own source. Replacing the preamp by a fixed 60 fF took that part away, and it is left as it is.
  - The switch resistance with node a at 0.4 V lifts the gain at 500 MHz by up to 1.3 dB at slow_cold.
  Units of 1 by 38.5 um instead of 2 by 77 um have a quarter of the body and cut the dip to about 0.2 dB. With them, the best trim of C1 left at worst over six corners and crossings 0.38 dB for a 12 um switch, 0.32 dB for 14 um and 0.27 dB for 16 um (scratch runs). The 16 um switch was drawn with four 4 um fingers, and C1 re-trimmed to eleven units and a 3.9 um gate. The extracted core reads 0.31, 0.20 and 0.21 dB at slow_cold, tt and fast_hot (signoff sim signoff/core.toml attenuator_ac). The zin minimum rose from 1114 to about 1190 ohm, because the top unit's body is smaller.
  - The pedestal moves about 0.5 mV for each 0.1 um of a dummy finger. With fingers of 4.5 um it read -0.3 to +1.9 mV over the corners and held values, and with 4.4 um -1.4 to +1.3 mV. The earlier 16 um trial, on the schematic before the core was drawn, had dummies of 6 and 7.2 um, 1.2 um apart.
  - At the crossings the 4.4 um dummy left -2.2 mV at ff with wcs passives, 1.32 V and 125 C (held 0.2 V) and +1.9 mV at ss, 1.08 V and 125 C (held 0.4 V). The clock generator's sh stack was widened from 6 to 12 um, which brought them to -1.6 and +2.0 mV, and the corners to -0.8 to +1.4 mV. A 20 um stack, a weaker shb inverter and a longer track gained nothing more. Within each corner the pedestal rises by about 2 mV from 0.2 to 0.4 V held. With the selected tap next to held instead of at tap 32 it rose by 1 mV less at ss, 1.08 V and 125 C, so part of the rise comes from the preamp's state at the release.
  - An NMOS in an isolated p-well with its body on node a, tried in a scratch run, met the flatness with a 12 um switch (0.25 dB at worst). It was not taken: its held-side junction would couple node a into held during hold unless the body were switched as well, and that switching steps held by the junction's share of the held value.
- With the 16 um switch the comparator's trip point lies -0.78, -0.51 and -0.37 mV from held at taps 0, 32 and 63 (make systematic-offset, tt), against -0.10, +0.27 and +0.35 mV with the 8 um switch and the plan's budget of 0.5 mV. No row of the specification is set by it: the offset row is a sigma, and the model takes the offset from its own block run (-0.62 mV at tt). It is recorded here as a miss of the plan's budget.
- The fast bounce bench put the crest on the sh midpoint. The sampler's own sampling instant leads that midpoint by 18 to 53 ps: the switch opens before sh is halfway down, and held lags node a by the switch resistance times its load. On the midpoint the 16 um switch read 0.50, 0.44 and 0.50 dB at slow_cold, tt and fast_hot. The bench now searches the bounce twice, with the crest on the midpoint and 30 degrees earlier, takes the amplitude and lead of the recorded sine from the two trip points, and prints the midpoint figure beside it (on_midpoint_db). Its formula was checked by hand against held after the sample at 0, 15 and 30 degrees in a scratch run at slow_cold: the two-point amplitude of 36.08 mV predicted 35.98 mV at 15 degrees, and 35.99 mV was read. The row reads 0.38, 0.41 and 0.49 dB. tests/fast_bounce.test cuts the formula block from the bench and runs it on trip points with a known answer: a crest at 0.9 leading or lagging by 10 degrees (0.915 dB, +55.6 and -55.6 ps), one half on the midpoint (6.02 dB), and an unset, an unparsed or an inverted trip point, each of which withholds the figures.
- Of the 0.49 dB at fast_hot, about 0.35 dB is already on held after the sample, for a small bounce of 15 mV as well as for 150 mV. With sh held high, so that the S/H tracks throughout, held follows the same bounce within 0.1 dB, and the AC bench puts held 0.10 dB below its DC gain at 500 MHz. The loss therefore comes with the sampling, and neither a faster sh edge, a track of 16 ns instead of 10 ns nor a preamp tail 1.5 times as large reduced it (the larger tail made it 0.40 dB). Its cause is not found, and the row is met with 0.01 dB to spare at fast_hot.

- The pedestal row reads held 100 ps before lat rises, the instant the comparator uses, where it read halfway between sh and lat before. Held keeps moving over that 1.2 to 1.4 ns. The switch's charge is on held within 200 ps, and its residue differs by about 3 mV between the corners (about -2.3 mV at fast_hot with 0.3 V held against +0.9 mV at slow_cold with 0.4 V held, 4.3 um dummy fingers). After that held rises by 1.5 to 2 mV at every corner while the preamp's output common mode recovers by 13 to 21 mV from the equalizer's release, coupled back through the pair's gate-drain capacitance and the neutralization (scratch probes of the pedestal deck on the extracted core). Held further from the selected tap adds up to 3 mV more, because the fully steered pair lifts its tail. Three attempts are recorded (pedestal bench, extracted core): dummy fingers of 4.3 um read -1.05 to +2.74 mV, 4.2 um read -2.11 to +2.08 mV, and a PMOS switch of 4 um with a 2 um PMOS dummy, in a scratch copy of the extracted netlist with 4.2 um fingers, read -1.90 to +2.07 mV. With the supplies strapped afterwards the 4.2 um fingers read -2.16 to +2.05 mV (clean-clone CI run). The trim moves slow_cold by 0.66 mV and fast_hot by 1.06 mV for each 0.1 um of a finger, so it cannot bring both ends within 2 mV. The 4.2 um fingers were kept, and the row stayed open until the neutralization was resized (next note).
- Scratch probes of held from the sample to the latch edge, on copies of the extracted netlist with one element changed at a time (pedestal deck at fast_hot and slow_cold, held 0.2, 0.3 and 0.4 V), separated three parts. With the equalizer held closed, the switch's residue reads -3.1 to -0.7 mV at fast_hot and +0.1 to +1.3 mV at slow_cold. The equalizer's release adds about -0.4 mV at both. With held 100 mV from vth the preamp's swing adds +0.3 to +3.2 mV, because the outputs' common mode rises and reaches held through both the gate-drain capacitance and the neutralization.
  - Five changes moved both corners together and were not kept: the dummy's gate driven two inverters later (fast_hot 0.3 mV lower), sh stacks of 6 and 24 um instead of 12 um (0.1 to 0.5 mV), a shb inverter of twice the width, and removing the PMOS dummy or doubling the PMOS switch. The last two both moved held by +2.9 mV at fast_hot and +2.2 mV at slow_cold, which is their overlap capacitance alone.
  - Smaller neutralization capacitors moved the cases with held 100 mV from vth apart, in the direction that offsets the corners' residues. 2.2 um units instead of 2.45 um took slow_cold at 0.4 V from +1.94 to +1.43 mV and fast_hot at 0.2 V from -0.25 to +0.56 mV, and left the cases with held at vth within 0.1 mV.
  - With 2.1 um units (about 7 fF) and dummy fingers of 4.28 um the row is met. The pedestal reads 1.60, 1.17 and 0.58 mV at fast_hot, 1.46, 1.11 and 1.85 mV at slow_cold and 0.76, 0.23 and 1.05 mV at tt, for held 0.2, 0.3 and 0.4 V (pedestal deck by scripts/run_deck.tcl, extracted core). 2.0 um units with 4.25 um fingers read 1.60 mV at worst, but left trip_error at 7.45 mV at fast_hot (model and logic below).
  - The dummy was moved 0.05 um to the right, because the wider fingers brought its Metal2 within 0.21 um of the switch's.
- The fast bounce at slow_cold with the rail centred at 1.45 V missed its row at 0.512 dB, and a C1 gate of 4.6 um put the flatness at 0.52 dB. The smaller neutralization alone brought it to 0.476 dB (scratch run, 2.0 um units), and a 4.3 um gate to 0.414 dB with the flatness at 0.387 dB. The four cases read 0.365, 0.414 and 0.371 dB at worst at tt, slow_cold and fast_hot (fast_bounce deck by scripts/run_deck.tcl, extracted core).

- With the selected tap on held, as at every decision near that rail, the pedestal missed at fast_hot with 0.2 V held: -2.34 mV (pedestal bench with on_tap, extracted core of accdfa8, the first run of the pedestal_on_tap row). The switch's residue rose with held at every corner, by about 10 mV/V at fast_hot and 5 mV/V at slow_cold. The dummy and neutralization had been trimmed with tap 32 selected, where the steered preamp lifted held by up to 3.9 mV at 0.2 V held and hid the residue.
  - The cause was node a's capacitance. With the switch open, node a carried 172 to 185 fF and held 298 to 340 fF (a scratch AC deck driving each node at 0.6 to 2 GHz, extracted core). While the switch still conducts on the sh edge its channel charge divides in proportion to those capacitances, so held took up to 64 percent of it. Only a fast edge splits it evenly. The switch sits furthest from that limit where its overdrive is largest, at fast_hot and low held, so the half-size dummy took too little there.
  - C2 went from one 2 um unit to four 4.1 um units (103 fF) and C1 from eleven to all sixteen of its units, which keeps the compensation and brings node a near held. With 97 and 31 fF added in a scratch copy of the extracted netlist, the pedestal with the tap on held read +1.34 to +2.14 mV over the corners and held values, flat within 0.15 mV at each corner. The dummy then went back to exactly half the switch (two 4 um fingers), which read -0.90 to -0.46 mV.
  - The preamp's pull alone then separated the tap 32 cases, +3.9 mV at fast_hot with 0.2 V held. It depends on the sign of held minus vth, and larger neutralization lowers it below vth and raises it above. Units of 2.1, 2.6 and 3.0 um pulled held by +3.9, +2.3 and +0.8 mV at fast_hot with 0.2 V held, and by +0.4, +1.5 and +2.5 mV at slow_cold with 0.4 V held (scratch copies). 2.6 um units were drawn.
  - On the extraction of the new drawing the pedestal reads -0.81 to -0.51 mV with the tap on held and -0.57 to +1.58 mV with tap 32 over the three corners, and the front end's static error with the tap on held (held_error_mv) +0.19 to +0.52 mV against -1.57 to +2.23 mV before (pedestal deck by scripts/run_deck.tcl). The flatness reads 0.20, 0.27 and 0.19 dB at tt, slow_cold and fast_hot, and the least input impedance fell from 1325 to 1105 ohm at slow_cold, because C1 is larger.

## Preamplifier and latch

- With 15 kohm loads the preamp pair fell into triode at fast_hot and vcm 0.2 V (Vsd minus Vdsat of -75 mV, gain 2). The bias is PTAT, so the tail runs at 25, 41 and 67 uA at slow_cold, tt and fast_hot, and the output common mode follows it. The loads are now 10.9 kohm, which leaves 40 mV of margin at fast_hot.
- The gain budget of 6 is not reached with resistive loads. The gain is gm/Id times the output common mode, and at 125 C with the common mode capped near 0.33 V by the pair's headroom it stays at or below about 3.8. The gain is 3.4 to 3.6 at the three corners, and the offset row is met by a larger latch instead. NMOS sinks taking half the pair current with 30 kohm loads reached a gain of 6 in a scratch run, but that changes the architecture and needs its own review.
- PMOS fingers wider than about 10 um fall in a model bin with a threshold about 90 mV higher (Vsg of 0.593 V against 0.507 V at slow_cold for one 24 um finger). The pair uses four fingers of 6 um.
- The first latch had 9 mV of offset sigma, dominated by the 0.2 um2 cross-coupled NMOS, and the comparator reached 2.8 mV at tt. A larger input pair and 2 um2 cross-coupled NMOS bring the latch to 5.5 mV and the comparator to 2.1 mV. A longer cross-coupled PMOS made it worse (12.6 mV), because it regenerates later.
- Kickback from the latch input lifts the preamp outputs by 130 to 190 mV when lat rises. It leaves the trip point between 2.6 mV below and 0.4 mV above the held value at the comparator input, against the plan's 0.5 mV for systematic offset. At ss, 1.08 V and 125 C the first decision after the operating point was wrong, and the later ones were right.

- A 150 mV bounce at 500 MHz sampled on its crest was recorded 0.75 dB low at tt (fast_bounce on the previous preamp). The preamp followed held during track and was still behind when the latch fired. An NMOS between outp and outn, driven by sh, now equalizes the outputs in track and opens with the sample, so every decision integrates held minus vth from zero.
- Equalizing alone cut the gain that the latch sees, because the outputs settle for only Dl (1.2 to 1.3 ns). The loads were doubled to 22 kohm and NMOS sinks, mirrored from a local diode fed by one more pbias unit, take half of each branch, so the common mode is unchanged and the static gain rose from 3.4 to 3.6 to between 5.7 and 6.3 (make preamp). The gain at the latch edge went from 3.59 to 4.15 at tt, 3.96 at slow_cold and 4.60 at fast_hot (make preamp-edge, schematic). The offset sigma of 30 samples went from 2.19 to 1.69 mV at tt on an intermediate schematic, and reads 2.09 mV on the extracted core.
- With the neutralization capacitors removed, held moved by 4 to 5.6 mV before the latch edge in the pedestal bench, where held sits 100 mV from tap 32. Once the equalizer opens, the outputs swing by the gain times held minus vth, and the pair's gate-drain capacitance carries that back onto held. Cross-coupled capacitors of 9.4 fF, near the gate-drain capacitance rather than the former 19 fF, cancel it and keep the pedestal within the row.
- The latch kickback at tt fell from 25.5 to 18.0 mV on held and from 31.3 to 7.1 mV on vth as lat rises, and from -46.5 to -6.3 mV on vth as lat falls (make kickback, the same deck on the previous and present circuits). The smaller neutralization and the string's decoupling account for it. The systematic offset through the string was -0.69, -0.31 and -0.86 mV at taps 0, 32 and 63 on an intermediate schematic (make systematic-offset, tt). On the extracted core it is -3.57, -3.17 and -3.58 mV, see the core layout notes.

## String DAC

- After the preamp was equalized, the fast bounce was still recorded 0.63 dB low at tt. In track the preamp tail follows half of held, and the pair's gate capacitance carries a 500 MHz ripple of 4.9 mV onto vth through the tap impedance of about 5 kohm. The units are now about 95 ohm (4 um by 1.2 um) and the pass switches 4 um, and 350 fF of MIM decouples vth. The ripple fell to 1.3 mV and the figure to 0.44 dB at tt (fast_bounce, schematic). The string draws about 33 uA from the bench references.
- The decoupling slows a tap change. The string bench reads 0.69 mV of error 5 ns after a step from tap 48 to tap 56 at slow_cold against the plan's 0.5 mV, and 0.10 mV at tt. The sequencer moves the tap on the rising edge, so the next sample comes about 10 ns later. The time constant that these figures imply (1.4 ns) puts the error near 0.02 mV by then, an estimate that was not run.

## Core layout

- The first drawn core sent almost every net to a bundle of parallel Metal4 lines at one edge. Its extraction put 36 fF between node a and held, across the sample switch, 26 fF between held and outn and 53 fF between the preamp outputs, and the flatness read 2.2 to 2.3 dB. The floorplan now keeps a, held and vth each in one channel, with vss shields around the outp and outn pair and between held and vth. The couplings fell to 1.9 fF (a to held), 0.8 fF (held to outn) and 0.8 fF (outp to outn). Node a still carries 24 fF, most of it inside the C1 array, the gate capacitor and the switch.
- C1's bottom plate was moved from node a to the rail, which took about 6 fF of substrate capacitance off a. Twelve units and a 3.6 um gate capacitor gave 0.46 dB at worst at tt and fast_hot on the extracted core with the 8 um switch.
- On the extracted core the pedestal read -3.6 to -4.3 mV at tt, because the wiring couples held to sh and shb unequally. The dummy NMOS was widened from 3.6 to 4.4 um in the schematic and the layout, and the pedestal now reads 0.17 to 0.79 mV at every corner and held value.
- The gain that the latch sees fell from 4.15 on the schematic to 2.68 on the extracted core at tt (make preamp-edge), because each preamp output carries about 48 fF of device and wiring capacitance against the 3 fF that the schematic estimated.
- The first extracted core that passed DRC and LVS missed the sweep by 3.2 counts and gave no trip point in the offset and decision benches, because the comparator carried about 15 mV of offset. Two wiring asymmetries caused it. The equalizer's gate route put 2.2 fF from sh on outp against 0.2 fF on outn, so every sample edge left a differential step at the preamp outputs. The latch's clock latb ran beside nside alone (6.6 fF against 1.3 fF on pside) and kicked one side as lat rose. The equalizer is now two mirrored halves of 1 um on either side of the sink diode, and the latch nets pside, outa, outb and nside run in mirror order between two shields. The offset deck (nominal sample, tap 32, tt) then reads -3.2 mV on the extracted core, so held must lie about 3 mV above the tap before cmp reads 1, against 0.3 mV on the schematic. The sweep still counted within one of the ideal at every corner, with tap 32 one count low. The one-row latch with balanced tracks (below) removed this offset.
- The decision time on the extracted core read 2.30, 3.65 and 1.74 ns at tt, slow_cold and fast_hot against 0.77, 1.14 and 0.65 ns on the schematic, and missed the 2 ns row. The latch sat in two rows, its PMOS at the end of the preamp row and its NMOS 36 um further right in the row above, so its tracks ran 35 to 60 um. outa and outb carried about 42 fF each of wiring, 15 fF of it between the two. The whole latch now sits at the end of one row, so every net leaves into one channel. Its tracks are the lowest of the channel, which keeps the Metal4 drops from the devices short, and a vss drop lands on the nearest shield. The drops of a device's gate and drain had run side by side across the channel, and that was most of the coupling between outa and outb (4.4 fF after the move against 15.9 fF). The cross-coupled pairs, the tail and the clock inverter use two fingers with the drain in the middle.
- In one row the latch's tracks cannot be placed in mirror image. Drops to the upper tracks cross the lower ones, and nside carried 3.8 fF more than pside. The comparator then tripped 8 to 10 mV below held (decision deck, extracted, tt and slow_cold). Symmetrizing the extracted capacitances in a scratch copy of the netlist showed that the pside and nside difference caused about 7 mV of it and outa and outb about 1 mV. The tracks now run in the order outa, pside, nside, outb between two shields, and pside and outa run on past their last drops by 8 and 16 um (the balance lengths in the script). The trip point now lies within 0.13 mV of held at every corner (decision deck, extracted).
- A timeline of the extracted latch at tt (lat to latb 0.13 ns, pside at 0.4 V after 0.31 ns, setb falling after 1.27 ns, cmp after 1.96 ns) showed 0.7 ns in the SR latch and buffer, whose nets carry about 30 fF of wiring each. The inverters, NAND gates and buffer are now three times the minimum, the tail and clock inverter three times and the cross-coupled pairs twice as wide. The decision time reads 1.23, 1.86 and 1.01 ns at tt, slow_cold and fast_hot (decision, extracted), and the offset sigma of 30 samples 2.22 mV at tt (offset, extracted), against 2.09 mV before.
- With the 8 um switch the fast bounce on the extracted core read 0.33, 0.57 and 0.38 dB at tt, slow_cold and fast_hot, and slow_cold missed. With the 16 um switch and the crest taken at the sampler's own instant it reads 0.41, 0.38 and 0.49 dB (attenuator and sample-and-hold above).
- The benches steer the SR latch by the flat net names of the extraction (xlat_q, xlat_qb), because a .nodeset or .ic on a hierarchical name is refused once the core is extracted. The decks therefore run on the extracted core only, and scripts/run_deck.tcl stops if the extraction is missing.

- The core was redrawn by hand because its accuracy rested on the router-made drawing. About 260 lines of the former script assigned channels, ordered tracks and dropped vias to spines automatically, so no wire's path could be read from it. The router had placed the latch after the preamp's sinks, 82 um from the preamp pair, and the latch's tracks could not lie in mirror image in one channel. Two balance stubs (8 and 16 um on pside and outa) hid about 5 mV of systematic offset: tap 32 read -5.5 mV without them. layout/core.tcl now places every device at explicit coordinates and draws every wire as an explicit path, with the device wrappers in layout/devices.tcl. The latch sits above the preamp pair as two mirror images about the pair's axis, and no stub is left. On the extracted core the systematic offset at tap 32 is -0.18 mV at tt with no stub (offset bench, no mismatch).
- In the first hand-drawn latch the crossing of pside and nside put nside beside the tail and a shield, 1.1 fF more than pside, and tap 32 read -3.2 mV. Adding 1.14 fF to pside in a copy of the extraction moved it to -0.19 mV, so the offset moves about 2.6 mV per fF of imbalance. pside now takes the outer strips of the inner pair units and nside one lower track, and the two carry 11.81 and 11.94 fF. outa ran beside latb where outb did not (19.0 against 17.8 fF), so both now run between vss shields.
- Several drawing faults were met on the way to a clean DRC and LVS. Procedures named like Magic's own commands (wire, rotate, drop, port) replaced them silently, and a loop variable overwrote the top cell's name, so the GDS was written for a cell called vss. A via array of TopVia2 under 1.9 um gets no cut in Magic, so the first lid over the MIM arrays floated and coupled node a to held through itself. A missing Via3 left the attenuator's vss reaching the port only through the substrate, which signoff's LVS reported as an open. Mirrored units return their pins in another order, and wrong pin indices left a dummy gate floating.
- The first hand-drawn supplies were TopMetal1 straps of 0.24 to 0.65 ohm, but each tap down to a block was a single-cut via stack of about 20 ohm, and the latch's own tracks were 0.29 um wide, about 29 ohm from the port to the far end of the latch. Every tap is now a via array, the latch's vss and vddq run on wide Metal3 to Metal5 mirrored about the axis, and the sink row has a TopMetal1 sheet. Every block except the attenuator is under 1 ohm from the port (layout comments). The attenuator's vss keeps about 7.8 ohm on a 0.29 um track between node a and sh, where there is no room, which drops about 0.2 mV at its 30 uA.
- Node a couples to held by 2.71 fF in the extraction. A trial cell with the two switches alone gave 2.41 fF, so the switches' own coupling with their via pads is about 2.4 fF rather than the 1.8 fF estimated from their straps, and the wiring adds about 0.3 fF.
- The preamp's edge gain rose from 2.72 to 3.12 with the latch above the pair (preamp_edge, tt, extracted), against 4.15 on the schematic. Each output still carries about 37 fF, most of it to the vss shields along the 72 to 76 um run to the loads and sinks. Removing the outer shields cut it by 12 percent and made outp and outn less even, so they stay.
- With the pedestal read 100 ps before lat rises, where the comparator uses held, no width of the dummy switch meets the pedestal row at every corner (sample-and-hold above).

## Sequencer

- Icarus refuses automatic variables declared inside always blocks, so they were moved to module level.
- With rst_n starting at 0 there was no falling edge of reset at time 0 and the first idle check saw unknown outputs. The smoke bench now starts reset unknown and asserts it at 1 ns.

## Model and logic

- With the pedestal taken as the row measures it (held after the sample minus held in track), the model's 50 percent point sat about 5 mV from the transistors' on the rail at tt. In track held sits about 0.7 mV above node a, a residue of the latch's reset edge. The model bench now takes the pedestal as held after the sample minus gain times the rail, and the agreement is 1.6 to 2.5 mV at the three corners.
- The attenuator_ac deck withheld its figure when the DC gain left -13 to -11 dB, so the attenuator leg one unit short read "not measured" rather than a departure. The window now only rejects a failed measurement (-20 to -6 dB), and the ratio itself is held by the model_gain row.
- Icarus 13 cannot pass a string parameter on to an instance, so the logic bench hands the model's parameter file over as a macro.
- Under signoff, OMP_NUM_THREADS is 1, and OpenROAD's busy-waiting threads slowed global placement from under a second to 52 s on a loaded machine. scripts/flow.tcl sets OMP_WAIT_POLICY to PASSIVE and takes the thread count from the cores.

- Once the model took its pedestal and offset from threshold runs at taps 8, 32 and 56, the planted attenuator-leg fault was no longer caught on the model_gain row. With a third of the rail on held no trip point lay in the runs' window, the bench exited with 1, and signoff read no gain at all (clean-clone CI run of 5bd8df7). The bench now prints the attenuator's gain as soon as its run is read, and a later failure withholds only the figures still due, whose rows then fail for want of a figure.
- trip_error, the transistors' 50 percent point against the ideal tap on the rail, missed its project row of 6.25 mV at fast_hot at tap 8. With held at the tap, fast_hot leaves held below node a near tap 8 and slow_cold above it near tap 56, because the switch's residue at both corners rises with held. The two ends lay 12.55 mV apart against the 12.5 mV between the row's two sides, so no trim of the dummy centres them, and a wider dummy lifts fast_hot by 4.2 mV and slow_cold by 2.7 mV on the rail for each 0.1 um of a finger. Attempts (model bench, extracted core): 4.2 um fingers with 2.45 um neutralization read 9.45 mV at fast_hot, 4.25 um with 2.0 um 7.45 mV, and 4.28 um with 2.1 um 6.45 mV at fast_hot (tap 8) and 6.09 mV at slow_cold (tap 56). The last is kept and the row stays open with its best figure of 6.45 mV. A residue that does not rise with held, or a smaller spread between the corners, would close it. The residue's rise with held came from node a's capacitance (attenuator and sample-and-hold above). With node a brought near held, the dummy at exactly half the switch and 2.6 um neutralization units, the row reads 0.10 to 0.74 mV over the three corners, worst at fast_hot (signoff sim of the model bench at tt, slow_cold and fast_hot, extracted core).

## Benches

- The sweep's operating point failed at slow_cold and fell back to a transient one at tt. XSPICE bridges read 0 until the sequencer's first event, so the operating point had pd low and no tap selected, with vth floating on the preamp input. A power-on pulse in the bench now holds pd high through the operating point, as reset does on chip, and the operating point converges by gmin stepping.
- The settling deck started its least error at 1 mV, so at slow_cold, where every error lies above 1 mV, it reported a spread of 1.04 mV instead of 0.36 mV. The least and greatest errors now start from the first sample, and the comparisons use lt and gt.
- The fast bounce deck's crest formula marked a failure only when one of its two differences came out zero or negative. Given an unset or unparsed trip point (a scratch deck of tests/fast_bounce.test), ngspice refused the subtraction, skipped the check and printed recorded_db with no value. The formula now counts as failed until both differences are read and positive, and the test runs those inputs.

## Crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow (ss at 1.08 V and 125 C, ff at 1.08 V and 125 C, ff at 1.32 V and -40 C, sf, fs, ss with bcs passives at slow_cold, ff with wcs passives at fast_hot), on the extracted hand-drawn core with C2 of four 4.1 um units, all sixteen C1 units, 4 um dummy fingers and 2.6 um neutralization units (`tclsh scripts/crossings.tcl 2`, the script of make crossings, run by hand on this circuit before it was committed). The pedestal is read 100 ps before lat rises, with tap 32 selected and with the tap on held (on_tap=1).

| Bench | Figure | slow_hot | fast_hot_lv | fast_cold | sf | fs | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| attenuator_ac | flatness_db | 0.324 | 0.190 | 0.109 | 0.184 | 0.211 | 0.238 | 0.197 |
| attenuator_ac | zin_min_ohm | 1111 | 1214 | 1205 | 1151 | 1158 | 1224 | 1094 |
| pedestal vheld=0.2 | pedestal_mv | 0.18 | 2.30 | 0.81 | 0.42 | 0.46 | 0.38 | 0.13 |
| pedestal vheld=0.4 | pedestal_mv | 2.51 | 1.34 | 0.53 | 0.61 | 0.75 | 0.90 | 0.82 |
| pedestal vheld=0.2 on_tap=1 | pedestal_mv | 0.20 | 0.39 | 1.18 | 0.71 | 0.72 | 0.51 | 0.84 |
| pedestal vheld=0.4 on_tap=1 | pedestal_mv | 0.16 | 0.41 | 1.17 | 0.69 | 0.70 | 0.51 | 0.75 |
| decision vcm=0.2 | decision_ns | 1.550 | 1.091 | 0.613 | 0.921 | 0.960 | 1.378 | 0.803 |
| startup | bias_ua | 11.5 | 15.5 | 9.9 | 10.4 | 10.3 | 8.1 | 13.6 |
| wake | wake_ns | 73.7 | 72.7 | 71.4 | 72.1 | 72.2 | 72.8 | 72.1 |
| string | settle_error_mv | 0.43 | 0.09 | 0.04 | 0.11 | 0.09 | 0.37 | 0.10 |
| string | tap_error_mv | 0.002 | 0.001 | 0.000 | 0.000 | 0.000 | 0.000 | 0.001 |

- Every block works at every crossing, and every row but the pedestal with tap 32 is met. The flatness is 0.32 dB at worst (ss, 1.08 V, 125 C) and the decision 1.55 ns there.
- With the tap on held the pedestal is 1.18 mV or less at every crossing. With tap 32 it misses at two: 2.51 mV at ss, 1.08 V and 125 C with 0.4 V held, and 2.30 mV at ff, 1.08 V and 125 C with 0.2 V held. Both have held 100 mV from the tap, where the preamp's pull adds to the residue, and they are listed on signoff/pending. Before node a was matched to held, with 2.1 um neutralization and 4.28 um dummy fingers, the same deck missed at three crossings with tap 32 (3.62 mV at worst, at ff, 1.08 V and 125 C with 0.2 V held), and the on-tap case had not been run.
- On the router-made drawing (commit d04841b, pedestal read halfway between sh and lat) every row was met at every crossing. The 6 um sh stack had read 2.21 mV at ff with wcs passives, which is why the stack was widened (attenuator and sample-and-hold above).
- With the 8 um switch the decision took 2.03 ns at ss, 1.08 V and 125 C. The SR latch's inverters and NAND gates were doubled to 6 um and the tail and clock inverter widened by a third, and the same deck then read 1.80 ns (scripts/run_deck.tcl slow_hot benches/decision.sp vcm=0.2). The flatness then missed at that crossing (0.56 dB) and at ss with bcs passives (0.75 dB), which the 16 um switch mended.
