Design review
=============

The plan was reviewed before any circuit existed. The table keeps each finding, the fix carried into the design, and the run that now covers it with its latest result. Figures up to R10 are from the schematic with estimated wire loads. From R11 on, each figure says whether it comes from the schematic or the extracted core. The runs are ``signoff run signoff/sampler.toml`` and ``signoff run signoff/core.toml`` (rows), the make targets named below, and ``tclsh tests/all.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with result
   * - R1
     - A resistively loaded PMOS pair at fast_hot and vcm 0.2 V falls into triode, and an NMOS StrongARM integrates in subthreshold at slow_cold with a 0.3 to 0.4 V common mode.
     - serious
     - PMOS-input StrongARM, preamp loads chosen for the pair's headroom at vcm 0.2 V and fast_hot.
     - ``make preamp`` (gain and Vsd minus Vdsat of both pair devices at tt, slow_cold and fast_hot, vcm 0.2 V) and the decision row at vcm 0.2 and 0.4 V at every corner. ``make preamp``: gain 3.39, 3.55 and 3.41 at fast_hot, tt and slow_cold, below the plan's budget of 6 (see the design notes), with 40 mV of Vsd minus Vdsat at fast_hot. Decision time 0.65 to 1.16 ns at both common modes and every corner. Offset sigma of 30 samples 2.19 mV at tt (in CI), 2.63 mV at fast_hot and 2.07 mV at slow_cold (run outside CI with ``signoff sim ... offset --samples 30``). Latest, on the extracted core with the present preamp and one-row latch (clean-clone CI and ``make offset-corners``): decision time 1.10, 1.64 and 0.91 ns, offset sigma 1.86, 1.68 and 2.08 mV at tt, slow_cold and fast_hot.
   * - R2
     - The coarse-sweep margin was overstated. At phase 0 one common shift of 6.25 mV at the comparator input moves two samples out of their windows, and at 15 degrees the margin is 1.52 mV.
     - serious
     - Error budget of 3.4 mV against 6.25 mV. The sweep bench samples 1.5 degrees past multiples of 30 degrees (7.0 mV of margin).
     - ``tests/arcsine.test`` with known answers (6.25 mV at 0 degrees, 1.52 mV at 15 degrees, both signs of shift, garbled and missing inputs), and ``make margin`` for the table against phase. All cases pass.
   * - R3
     - The previous sample left 2 to 4 mV on Chold at slow_cold with an 8.5 ns track.
     - serious
     - Track of at least 15 ns. The latch fires 1 to 2 ns after the sample and the S/H returns to track once it has resolved.
     - ``make settling``: core, bias and clock generator at slow_cold with the bench bounce, printing each of twelve samples' error against rail/4. On the schematic before the core was drawn: errors of 1.68 to 2.04 mV at slow_cold, a spread of 0.36 mV once the common part (pedestal and ratio) is removed, and 0.39 and 0.43 mV at tt and fast_hot. On the extracted core with the 16 um switch (``scripts/run_deck.tcl`` with benches/settling.sp at each corner, after commit d2616f8): spreads of 0.75, 0.51 and 0.34 mV at slow_cold, tt and fast_hot. A least-squares fit of the twelve errors to a constant, the held value and the rail's slope at the sh midpoint leaves 0.11, 0.06 and 0.08 mV: the spread is the sampling instant leading the sh midpoint (74, 47 and 31 ps in that fit), which moves no recorded value of an asynchronous rail. With a bounce that repeats every twelve samples, a residue of the previous sample cannot be told apart from that lead and the gain in this fit, so the fit bounds what is left after both, not the residue alone.
   * - R4
     - A longer switch cannot meet the pedestal row, and a 12 um minimum-length switch leaves near 6 mV at fast_hot with 0.2 V held.
     - serious
     - Minimum-length switch sized for flatness with node a at 0.3 V, sharp sh edge, dummy trimmed to the switch.
     - Pedestal row at every corner and held value. ``make pedestal-edges`` at fast_hot, 0.2 V held, sh fall of 30 to 150 ps with aligned phases. The row is met at every corner and held value, 1.19 mV at worst (slow_cold, 0.4 V) on the schematic with the 8 um switch. With the 16 um switch, its 8.8 um dummy and the 12 um sh stack (R12), the extracted core reads 1.38 mV at worst (slow_cold, 0.4 V) in ``signoff sim``, and at the crossings 1.96 mV at worst (ss, 1.08 V, 125 C, 0.4 V). With sh and shb aligned, ``make pedestal-edges`` read 1.67, 2.48, 3.77 and 4.46 mV for falls of 30, 50, 100 and 150 ps with the 8 um switch, and reads 4.80, 6.15, 8.07 and 9.00 mV with the 16 um switch on the extracted core (after commit d2616f8): twice the switch moves twice the charge, and the dummy is trimmed against the lagging shb. The dummy is trimmed for the clock generator's own shb, which lags sh by one inverter, so the figure with aligned phases is above the row and a change of the clock generator must re-trim the dummy.
   * - R5
     - A vth step while the S/H holds pulls held by about 4 mV and corrupts the first decision after a tap change.
     - serious
     - The tap moves on the rising clock edge, while the S/H tracks, and a tap takes exactly N cycles.
     - The sweep bench prints whether sh is high when tap 8 moves (``tap_in_track``) and the time left to the next sample (``tap_settle_ns``). At every corner sh is high when tap 8 moves (``tap_in_track`` 0.99 to 1.00) and the next sample comes 9.9 ns later. The logic bench (``benches/logic_tb.sv``) checks each count against exactly the decisions of its tap with held values that do not repeat from tap to tap: 0 failures in the latest CI run, and the planted fault that counts the decision at the tap change gives 301 failures and is caught.
   * - R6
     - C1 from R1 C1 = R2 (C2 + Chold) leaves out the rppd body capacitance and droops 1.1 to 1.4 dB.
     - serious
     - C1 sized by AC with the kit's models at all corners.
     - attenuator_ac row at every corner. 0.113, 0.174 and 0.105 dB at tt, slow_cold and fast_hot on the schematic with the rail at 1.2 V. Latest, on the extracted core over the rail range 0.8 to 1.6 V: 0.20, 0.31 and 0.21 dB (R12).
   * - R7
     - A decision bench that sets the held value to vcm plus or minus 5 mV through the rail gives a real overdrive anywhere from 3 to 7 mV.
     - minor
     - The trip point is found first and the overdrive applied either side of it, with vth through the DAC's worst tap impedance.
     - The decision bench prints ``trip_mv`` beside ``decision_ns``. In the clean-clone CI run of caaa475 the trip point lies -0.38 to +1.38 mV from the set held value, following the pedestal, and the decision time is 1.64 ns at worst (slow_cold, extracted core).
   * - R8
     - A 20-cycle wake wait lets a 480 ns wake-up pass the row while tap 0 counts stale decisions.
     - minor
     - The sequencer waits 26 cycles.
     - ``tests/rtl.test`` checks the 26 wait cycles. The logic bench runs the 26 wake cycles with a model wake time of 490 ns, where every decision before the wake time is unknown and tap 0 must still count right: 0 failures in the latest CI run.
   * - R9
     - The NAND SR latch can converge at DC to its metastable point, and a failed operating point silently becomes a transient one.
     - minor
     - Nodesets on the SR latch in every deck that includes it, bias current printed from a transient, and the wake bench alternates the expected decision every cycle.
     - Wake and current rows. At tt, wake_ns (11.22), pd_na (10.25) and active_ua (111.15) were the same to the last printed digit with every nodeset removed (run outside CI with ``scripts/run_deck.tcl``). That check proved less than it seemed: the operating point of these decks needs gmin stepping, which drops a nodeset, so the SR latch settled with cmp at 1 with or without it. The wake bench now sets the latch with ``.ic`` and fails unless cmp is 0 in power-down. The nodesets of the other decks were not rechecked.
   * - R10
     - An offset bisection on the whole analog path costs up to 11 minutes a sample.
     - minor
     - Offset on core, bias and clock generator only, one transient with a 0.5 mV vth staircase.
     - The README's table of ngspice CPU time for every bench. In the latest clean-clone run a mismatch sample of the offset bench took at most 75 s and the sweep at most 573 s of CPU.
   * - R11
     - The preamp followed held in track and was still behind when the latch fired, so a 150 mV bounce at 500 MHz sampled on its crest was recorded about 0.5 dB low.
     - serious
     - An NMOS equalizer on sh shorts the preamp outputs in track and opens with the sample. NMOS sinks and 22 kohm loads raise the gain that the latch sees, and the string's output is decoupled against the ripple that the preamp tail puts on vth.
     - Project row fast_bounce (``benches/fast_bounce.sp``, at most 0.5 dB at every corner). With the 8 um switch the extracted core read 0.33, 0.57 and 0.38 dB at tt, slow_cold and fast_hot, against 0.75 dB at tt for the previous preamp on the schematic. With the 16 um switch the bench takes the crest at the sampler's own sampling instant, which leads the sh midpoint by 18 to 53 ps, from two searches 30 degrees apart (design notes), and reads 0.41, 0.38 and 0.49 dB. On the midpoint it reads 0.44, 0.50 and 0.50 dB.
   * - R12
     - Flatness held only with the rail at 1.2 V. At slow_cold with the rail at 1.6 V the switch resistance doubles and the gain departs by about 1 dB.
     - serious
     - The bench sweeps the rail from 0.8 to 1.6 V and reports the worst level. Three switch sizes were tried with the dummy re-trimmed, and then a bootstrapped switch, which was reviewed before it was drawn (B1 and on below). The bootstrapped switch met the flatness but, once drawn, missed the pedestal row by far (design notes), so it was taken back out. The fifth attempt met the row: attenuator units of 1 by 38.5 um, whose smaller body cut the mid-band dip, a 16 um switch in four fingers with an 8.8 um dummy, C1 re-trimmed, and the clock generator's sh stack widened to 12 um for the pedestal at the crossings.
     - attenuator_ac at every corner, five rail levels. On the extracted core the worst level reads 0.20 dB at tt, 0.31 dB at slow_cold (rail 1.6 V) and 0.21 dB at fast_hot, and at most 0.38 dB at the crossings (ss, 1.08 V, 125 C).
   * - R13
     - The compensation had about 17 fF of margin, and the AC bench biased the core from ideal sources.
     - serious
     - The bias block and the clock generator with clk held high drive the core in attenuator_ac. C1 is sixteen 2 um MIM units, of which the layout script connects a chosen number, and it is trimmed on the extracted core.
     - attenuator_ac on the extracted core, in ``signoff/core.toml`` and in ``signoff/sampler.toml``. DRC clean and LVS matched. Eleven of the sixteen C1 units are connected with a 3.9 um gate capacitor. The flatness is given under R12, and the planted layout fault (dummy gate on sh) is caught by LVS.
   * - R14
     - The offset and decision benches fed vth through one resistor and one switch, so the latch kickback became a systematic offset that a model would inherit.
     - serious
     - Both benches move reflo and refhi together through the real string, with every tap line through 2 kohm. The kickback onto held and vth was cut by the smaller neutralization and the string's decoupling.
     - ``make kickback`` at tt: held +25.5 to +18.0 mV and vth +31.3 to +7.1 mV as lat rises, vth -46.5 to -6.3 mV as it falls, previous against present circuits on the schematic. On the extracted core with the one-row latch and the 16 um switch (after commit d2616f8): held +11.3 mV and vth +5.0 mV as lat rises, vth -4.5 mV as it falls. ``make systematic-offset`` on the extracted core at tt: -0.78, -0.51 and -0.37 mV at taps 0, 32 and 63 with the 16 um switch, over the budget of 0.5 mV at taps 0 and 32, and -0.10, +0.27 and +0.35 mV with the 8 um switch. The first drawn latch gave -3.57, -3.17 and -3.58 mV, and an intermediate schematic -0.69, -0.31 and -0.86 mV.
   * - R15
     - The preamp gain was 3.4 to 3.8 against the planned 6, and the offset sigma at fast_hot was 2.63 mV against 3 mV.
     - serious
     - The equalized preamp with sinks, reviewed before it was built (P1 to P4 below). The gain at the latch edge was 4.15, 3.96 and 4.60 at tt, slow_cold and fast_hot on the schematic (``make preamp-edge``). On the extracted core with the one-row latch and the 16 um switch it reads 2.72, 2.60 and 3.11, 1.23 to 1.37 ns after the sample (after commit d2616f8): each preamp output carries about 48 fF of device and wiring capacitance there against the 3 fF that the schematic estimated (design notes). The offset row, which the gain serves, is met.
     - Offset row (30 samples at tt in CI) and ``make offset-corners``. On the extracted core with the one-row latch and the 16 um switch 2.02 mV at tt (CI), 1.76 mV at slow_cold and 2.17 mV at fast_hot (``make offset-corners``), within the aim of 2.4 mV at every corner. With the 8 um switch they were 1.86, 1.68 and 2.08 mV. The first drawn latch gave 2.09, 2.02 and 2.08 mV.
   * - R16
     - The wake bench's first expected decision was the SR latch's power-down state, so a decision taken before the bias started counted as right.
     - minor
     - The first expected decision is 1 against a power-down state of 0, the overdrive is 5 mV at the comparator, and wake_ns runs to the cmp edge. The bench fails if cmp is not 0 in power-down.
     - Wake row at every corner. 72.3, 73.1 and 72.1 ns at tt, slow_cold and fast_hot on the extracted core with the one-row latch (73.2, 54.9 and 53.3 ns before).
   * - R17
     - Bench hygiene: reused measures, held read after lat at fast_hot, one CPU time for three transients, and an ideal OR gate on pd in the sweep.
     - minor
     - Every measure is reset and checked before use, held is read 100 ps before its own lat edge, each transient is timed, and pd passes through the kit's sg13g2_or2_1. The noise estimate from .noise is printed by the model bench.
     - The benches themselves. The sweep counts 12, 12, 12, 9, 6, 3, 0 and 0 with the standard cell, as with the ideal gate. On the extracted core with the one-row latch the sweep counts 12, 12, 12, 9, 6, 3, 0 and 0 at tt and slow_cold (count_error 0.21) and 12, 12, 12, 9, 7, 3, 0 and 0 at fast_hot (1.0).


The third round read the landed design with every row met: the netlists and benches, the drawing and its extraction, the model, the logic's benches, the flow and the datasheet. It ran short simulations on the extracted core. Its findings, and the runs that now cover them:

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with result
   * - R18
     - fast_bounce read 0.49 dB at fast_hot, most of the loss arriving after the switch opens through 3.07 fF from node a to held, and 400 MHz read worse than 500 MHz.
     - serious
     - held leaves the switch between vss shields and runs beside no clock and not beside node a, so the wiring adds at most 0.3 fF to the switch's own coupling (R37).
     - Node a couples to held by 2.71 fF in the extraction of the hand-drawn core. A trial cell with the two switches alone gave 2.41 fF, so the wiring adds about 0.3 fF. ``benches/fast_bounce.sp`` runs four cases (350, 400 and 500 MHz on 1.2 V, 500 MHz on 1.45 V) as points of the row. Clean-clone CI run of 628a1ea, extracted core: 0.36, 0.36, 0.35 and 0.28 dB at tt, 0.27, 0.25, 0.32 and 0.41 dB at slow_cold, 0.32, 0.37, 0.36 and 0.36 dB at fast_hot. Met. The case on 1.45 V had read 0.51 dB at slow_cold (run of 5bd8df7) and was met with the smaller neutralization and a 4.3 um C1 gate (design notes).
   * - R19
     - As lat rises held jumps 13 to 18 mV and vth 6 to 7 mV, because the latch's tail edge throws a common-mode step onto the preamp's outputs.
     - serious
     - Clocked isolation between the preamp's outputs and the latch's inputs (planned, not built yet). The drawing leaves room for its mirror pair of switches beside the latch's inputs.
     - ``make kickback`` on the hand-drawn core of 628a1ea (kick_mv, the largest step of held and vth at either lat edge): 9.1, 7.0 and 11.7 mV at tt, slow_cold and fast_hot. Held steps +9.1, +7.0 and +11.7 mV as lat rises and -5.9, -3.8 and -7.2 mV as it falls, vth +4.2, +3.2 and +5.5 mV and -3.8, -2.4 and -4.8 mV. Before the neutralization was resized they read 10.1, 7.8 and 12.7 mV. Not met, the clocked isolation is the next change. ``tests/kickback.test`` runs the bench's measurement on waveforms with known steps.
   * - R20
     - With a DC rail held at the latch edge sits 0.9 to 1.9 mV above rail/4, and no row saw it.
     - serious
     - The pedestal bench prints held_error_mv, held 100 ps before lat against the attenuator's own DC output, at held 0.2, 0.3 and 0.4 V. A row at 1.0 mV comes with the clocked isolation.
     - ``held_error_mv`` from the pedestal bench (clean-clone CI run of 532e412, extracted core), at held 0.2, 0.3 and 0.4 V with the tap on held: +0.26, +0.23 and +0.22 mV at tt, +0.52, +0.47 and +0.48 mV at slow_cold, +0.19, +0.23 and +0.21 mV at fast_hot, within the planned 1.0 mV. With tap 32 selected the preamp's pull adds up to 2.3 mV at 0.2 and 0.4 V held.
   * - R21
     - The pedestal row read held halfway between sh and lat, where held still moves by about 1 mV/ns.
     - serious
     - The row reads held 100 ps before lat, the offset bench's instant, and the bench prints the drift from the sample to that instant.
     - Pedestal row, read 100 ps before lat rises (clean-clone CI run of 532e412, extracted core): 0.45, 0.73 and 0.67 mV at tt, 0.57, 0.56 and 1.01 mV at slow_cold, 1.58, 0.74 and 0.52 mV at fast_hot, with held drifting 1.3 to 5.9 mV from 100 ps after the sample to that instant. ``make crossings`` misses at two crossings with tap 32 (2.51 mV at worst, ss at 1.08 V and 125 C with 0.4 V held), listed on signoff/pending (R38).
   * - R22
     - The sweep row sat at its limit because two samples lay within 1 mV of tap 32, and the bench assumed a sampling instant 47 to 93 ps off the measured one.
     - serious
     - The sweep bench takes the phase from the measured sh instant and prints held minus vth at every decision and the least margin. ``make sweep-worst-phase`` runs slow_cold at 15 degrees.
     - Sweep bench (clean-clone CI run of 628a1ea, extracted core): phase 1.50 degrees from the measured sh instant, count_error 0.21, 1.0 and 0.21 at tt, slow_cold and fast_hot, least margin 0.02, 1.11 and 0.45 mV at tap 32, and no decision against the sign of held minus vth. ``make sweep-worst-phase`` at slow_cold and 15 degrees on 628a1ea: count_error 0.79, least margin 0.10 mV at tap 24, and two decisions against their sign there. ``tests/sweep_report.test`` covers the margin report.
   * - R23
     - The latch was two copied halves with balance stubs of 8 and 16 um that hid about 5 mV of systematic offset.
     - serious
     - The latch is drawn as mirror images about the preamp pair's axis, with no stub.
     - ``make systematic-offset`` on the hand-drawn core of 628a1ea with no stub, offset_mv at taps 0, 8, 32, 56 and 63: -0.38, -0.70, -0.58, -0.43 and -0.66 mV at tt, -0.66, -0.90, -0.45, -0.47 and -0.61 mV at slow_cold, -0.26, -0.15, -0.15, -0.14 and -0.42 mV at fast_hot. Within 0.5 mV at 8 of 15 points (the staircase steps 0.5 mV), against 11 of 15 before the neutralization was resized. The decision bench's trip_offset_mv is -0.47 and -0.37 mV at tt, -0.66 and -0.55 mV at slow_cold and -0.15 and -0.13 mV at fast_hot, at vcm 0.2 and 0.4 V (clean-clone CI run of 628a1ea).
   * - R24
     - The preamp's outputs ran 82 um to the latch (54 fF each), which cut the edge gain from 4.15 to 2.68.
     - serious
     - The latch sits directly above the preamp pair.
     - The latch's pair gates lie about 6.5 um from the preamp pair's drains. outp and outn carry 37 fF each, most of it to the vss shields along the run to the loads and sinks. Edge gain 3.12 at tt (``benches/preamp_edge.sp``, extracted, before the supply straps were widened). Decision time 0.94, 1.40 and 0.80 ns at tt, slow_cold and fast_hot (clean-clone CI run of 628a1ea).
   * - R25
     - vddq was one 0.29 um track of about 54 ohm, and the latch's vss shared Chold's return.
     - serious
     - Straps of 3 um or more on Metal5 or TopMetal1, a quiet vss joined to the latch's vss at one point at the port, and a ring around the latch.
     - ``layout/core.tcl`` gives each strap's and drop's resistance from the kit's extraction rules. Every tap is a via array, and every block but the attenuator is under 1 ohm from the port (0.29 to 0.86 ohm). The attenuator's vss keeps about 7.8 ohm on a 0.29 um track between node a and sh, about 0.2 mV at its 30 uA. The quiet vss and the latch's vss meet only in the bar under the port, and the latch has its own tap ring.
   * - R26
     - About 260 lines of the layout script were a general channel router.
     - serious
     - Every device at explicit coordinates and every wire an explicit path. The device wrappers moved to ``layout/devices.tcl``.
     - ``layout/core.tcl`` (568 lines) and ``layout/devices.tcl`` (461 lines): every device at explicit coordinates, every wire an explicit path, no router and no stub. DRC clean and LVS matched in ``signoff run signoff/core.toml``, and the planted layout fault still fails LVS.
   * - R27
     - Ports were labelled inside the channels, and nothing covered the MIM top plates.
     - minor
     - Each port on its own track at the block edge, the clocks on the side away from held and vth, and a TopMetal2 vss lid over the MIM arrays.
     - Every port is labelled on its own track at the block edge, sh and shb leave at the bottom and lat at the top, vth at the right between vss lines, and a TopMetal2 lid on vss covers the MIM arrays (``layout/core.tcl``, doc/core_layout.png).
   * - R28
     - The model read held at two instants, 1.43 mV apart, so it tripped 2.57 mV (on the rail) away from the transistors.
     - serious
     - The model's pedestal and offset are both read 100 ps before lat, the offset at taps 8, 32 and 56, and the model bench prints trip_error against the ideal tap.
     - Model bench (clean-clone CI run of 628a1ea, extracted core): the model's 50 percent point lies 0.47, 0.25 and 0.20 mV from the transistors' on the rail at tt, slow_cold and fast_hot, with the pedestal and offset both read at the latch edge at taps 8, 32 and 56 (offset -0.58, -0.75 and -0.32 mV). ``tests/model.test`` covers the new figures. trip_error is under R34.
   * - R29
     - The model's agreement row is static, and its testbenches sample 16.5 degrees off the decks' bounce phase.
     - serious
     - Planned with the integrator's views: the clock of the model's testbenches as in the decks, and a dynamic agreement row of one count at taps 24, 32 and 40.
     - Not built yet.
   * - R30
     - The noise estimate refers the latch's noise through an edge gain of 2.34 where 4.15 was measured, and never states the noise on the rail.
     - serious
     - Planned with the integrator's views: the measured edge gain, a seeded transient bound on the latch term, and the noise on the rail.
     - Not built yet.
   * - R31
     - The flow's constraints gave cmp 0 to 4 ns after the edge where it changes 12.3 to 13.5 ns after it, and rst_n has no synchronizer.
     - serious
     - Planned with the integrator's views: constraints from the analog timing, a reset synchronizer and a hold uncertainty of 0.15 ns.
     - Not built yet.
   * - R32
     - The datasheet lacks the integration facts (supplies and levels, reference currents, area, timing waveform, start sequence, statistics, limits of use).
     - serious
     - Planned with the integrator's views.
     - Not built yet.
   * - R33
     - An unselected tile with node a clamped to vss leaks 100 to 500 nA from held at fast_hot.
     - serious
     - Planned for the multiplexer: unselected attenuators keep running, and a switched capacitor holds their node a still.
     - Not built yet.
   * - R34
     - trip_error allows 1.56 mV at the comparator while the single-term targets sum to 2.5 mV.
     - serious
     - trip_error binds the sum. The single-term figures keep the budget table's values as diagnoses.
     - Project row trip_error (model bench, worst of taps 8, 32 and 56): 0.13, 0.10 and 0.74 mV at tt, slow_cold and fast_hot (clean-clone CI run of 532e412), met since node a was matched to held (R38).
   * - R35
     - A sampling delay line would register the previous decision and move the tap in hold.
     - serious
     - Planned for the delay line's own review.
     - Not built yet.
   * - R36
     - Limiting the latch's reset swing still leaves about 7 mV on held, and a cascode does not fit the preamp's headroom.
     - serious
     - Clocked isolation (planned, R19).
     - Not built yet.
   * - R37
     - The 16 um NMOS and 2 um PMOS switch couple node a to held by about 1.8 fF through their own straps, so 1.5 fF cannot be met by drawing.
     - serious
     - The wiring adds 0.3 fF or less, about 2.1 fF in all.
     - 2.70 fF of a to held in the extraction, of which about 2.4 fF is the switches' own (R18).
   * - R38
     - With the tap on held, fast_hot read -2.34 mV at 0.2 V held.
     - serious
     - Node a matched to held's capacitance, dummy exactly half, 2.6 um neutralization.
     - Project row pedestal_on_tap: 0.81 mV at worst (clean-clone CI run of 532e412).

The change of the preamp (equalizer, sinks, 22 kohm loads and, at first, no neutralization) was read before it was built by a reviewer who had only the specification, the plan and the change. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with result
   * - P1
     - If decision time were counted from clk, the sample delay and Dl would leave about 2.45 ns at slow_cold, and shortening Dl would cut the edge gain and push the offset near 3 mV. An ff, 1.32 V, -40 C crossing could shorten Dl to 0.8 ns.
     - serious
     - None needed for the row, which counts from the latch clock edge, as the decision bench does. Dl was left as it is. The crossing was run.
     - Decision row 0.77, 1.14 and 0.65 ns at tt, slow_cold and fast_hot on the schematic after the change. The first drawn latch read 2.30, 3.65 and 1.74 ns on the extracted core, because its wiring loaded outa and outb with about 42 fF each. Drawn in one row with a wider output stage (design notes) it reads 1.10, 1.64 and 0.91 ns at 5 mV (``make plots``, extracted). ``make crossings`` on the extracted core: 0.79 ns at fast_cold, and 2.03 ns at ss, 1.08 V, 125 C before the output stage was doubled, 1.80 ns after.
   * - P2
     - The sink gate node carries about 1.3 pF and sags in power-down, which could add tens of ns to the wake-up.
     - minor
     - None. The node charges from 10 uA within the wake budget.
     - Wake row: 73.2, 54.9 and 53.3 ns at tt, slow_cold and fast_hot on the extracted core.
   * - P3
     - The equalizer adds gate load to sh, which could slow its fall and widen the sh to shb skew that the dummy trim relies on.
     - minor
     - None. A trial deck on the clock generator read the sh fall and the skew within 1 ps of the values without the equalizer (30 to 40 ps and 20 to 46 ps).
     - Pedestal row at every corner and held value: 0.86 to 1.76 mV on the extracted core at every corner and held value.
   * - P4
     - The sinks and loads add systematic offset unless they are matched in the layout.
     - minor
     - The layout places the sinks symmetrically around their diode and interleaves the series units of the loads.
     - ``layout/core.tcl``, LVS on ``signoff/core.toml``, and the systematic offset above.

The bootstrapped sample switch tried for R12 (a 150 fF capacitor charged to vddq in hold lifts the gate of a 4 um switch to node a plus about 0.8 vddq in track) was read before it was drawn by a reviewer who had only the specification, the plan and the change. It was drawn and extracted while the review ran, and then taken back out for the pedestal (design notes). The findings stand for the next attempt:

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, with result
   * - B1
     - The bottom plate is grounded by shb before the gate has fallen, while it is still connected to node a, so node a dips by 45 mV during the sample at tt with 0.4 V held. The pedestal then changes by about 4 mV between held values of 0.2 and 0.4 V at fast_hot, which no dummy width removes.
     - serious
     - Ground the bottom plate only after the gate is low, for example through a rising-edge delay of about 0.4 ns. In the reviewer's scratch deck the dip fell to 14 mV and the spread to 2.5 mV.
     - Not built. The drawn attempt read -5 to -10 mV of pedestal (pedestal bench, extracted), which agrees with this finding and with the gate's coupling onto held.
   * - B2
     - The fast bounce bench puts the crest at the sh fall, but the bootstrapped switch opens 90 to 185 ps later, so slow_cold would read 0.95 dB.
     - serious
     - Take the sampling instant from the switch gate in the bench, and shorten the gate's fall.
     - Not built. fast_bounce stays on the present switch (0.57 dB at slow_cold, open).
   * - B3
     - The 5 fF estimates on the gate and plates are low. The drawing put about 14 fF on the gate, 9 fF on the top plate and 12.6 fF on the bottom plate, which cut the boost and left about 1 dB between the ends of the response.
     - serious
     - Size the capacitor and switch against the extracted loads, and shield the gate and bottom plate from held.
     - The drawn attempt: 0.75 dB at slow_cold and 1.6 V with 150 fF, 0.40 dB with 300 fF (seven-tone transient, extracted).
   * - B4
     - The S/H tracks in power-down, so the first sample after release uses an empty capacitor and its pedestal differs by about 9 mV from the later ones.
     - minor
     - Hold the S/H in power-down, or treat the first sample as invalid. The sequencer already waits 26 cycles.
     - Not built.
