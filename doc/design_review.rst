Design review
=============

The plan was reviewed before any circuit existed. The table keeps each finding, the fix carried into the design, and the run that now covers it with its latest result. Figures are from the schematic with estimated wire loads. The runs are ``signoff run signoff/sampler.toml`` (rows), the make targets named below, and ``tclsh tests/all.tcl``.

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
     - ``make preamp`` (gain and Vsd minus Vdsat of both pair devices at tt, slow_cold and fast_hot, vcm 0.2 V) and the decision row at vcm 0.2 and 0.4 V at every corner. ``make preamp``: gain 3.39, 3.55 and 3.41 at fast_hot, tt and slow_cold, below the plan's budget of 6 (see the design notes), with 40 mV of Vsd minus Vdsat at fast_hot. Decision time 0.65 to 1.16 ns at both common modes and every corner. Offset sigma of 30 samples 2.19 mV at tt (in CI), 2.63 mV at fast_hot and 2.07 mV at slow_cold (run outside CI with ``signoff sim ... offset --samples 30``).
   * - R2
     - The coarse-sweep margin was overstated. At phase 0 one common shift of 6.25 mV at the comparator input moves two samples out of their windows, and at 15 degrees the margin is 1.52 mV.
     - serious
     - Error budget of 3.4 mV against 6.25 mV. The sweep bench samples 1.5 degrees past multiples of 30 degrees (7.0 mV of margin).
     - ``tests/arcsine.test`` with known answers (6.25 mV at 0 degrees, 1.52 mV at 15 degrees, both signs of shift, garbled and missing inputs), and ``make margin`` for the table against phase. All cases pass.
   * - R3
     - The previous sample left 2 to 4 mV on Chold at slow_cold with an 8.5 ns track.
     - serious
     - Track of at least 15 ns. The latch fires 1 to 2 ns after the sample and the S/H returns to track once it has resolved.
     - ``make settling``: core, bias and clock generator at slow_cold with the bench bounce, printing each of twelve samples' error against rail/4. Errors of 1.68 to 2.04 mV at slow_cold, a spread of 0.36 mV once the common part (pedestal and ratio) is removed. The spread is 0.39 mV at tt and 0.43 mV at fast_hot.
   * - R4
     - A longer switch cannot meet the pedestal row, and a 12 um minimum-length switch leaves near 6 mV at fast_hot with 0.2 V held.
     - serious
     - Minimum-length switch sized for flatness with node a at 0.3 V, sharp sh edge, dummy trimmed to the switch.
     - Pedestal row at every corner and held value. ``make pedestal-edges`` at fast_hot, 0.2 V held, sh fall of 30 to 150 ps with aligned phases. The row is met at every corner and held value, 1.19 mV at worst (slow_cold, 0.4 V). With sh and shb aligned, ``make pedestal-edges`` reads 1.67, 2.48, 3.77 and 4.46 mV for falls of 30, 50, 100 and 150 ps. The dummy is trimmed to 45 percent for the clock generator's own shb, which lags sh by 15 to 46 ps, so the figure with aligned phases is above the row and a change of the clock generator must re-trim the dummy.
   * - R5
     - A vth step while the S/H holds pulls held by about 4 mV and corrupts the first decision after a tap change.
     - serious
     - The tap moves on the rising clock edge, while the S/H tracks, and a tap takes exactly N cycles.
     - The sweep bench prints whether sh is high when tap 8 moves (``tap_in_track``) and the time left to the next sample (``tap_settle_ns``). At every corner sh is high when tap 8 moves (``tap_in_track`` 0.99 to 1.00) and the next sample comes 9.9 ns later. The logic-bench case with the planted counting fault is pending until the logic bench exists.
   * - R6
     - C1 from R1 C1 = R2 (C2 + Chold) leaves out the rppd body capacitance and droops 1.1 to 1.4 dB.
     - serious
     - C1 sized by AC with the kit's models at all corners.
     - attenuator_ac row at every corner. 0.113, 0.174 and 0.105 dB at tt, slow_cold and fast_hot.
   * - R7
     - A decision bench that sets the held value to vcm plus or minus 5 mV through the rail gives a real overdrive anywhere from 3 to 7 mV.
     - minor
     - The trip point is found first and the overdrive applied either side of it, with vth through the DAC's worst tap impedance.
     - The decision bench prints ``trip_mv`` beside ``decision_ns``.
   * - R8
     - A 20-cycle wake wait lets a 480 ns wake-up pass the row while tap 0 counts stale decisions.
     - minor
     - The sequencer waits 26 cycles.
     - ``tests/rtl.test`` checks the 26 wait cycles. The logic-bench case with a 490 ns model wake time is pending until the logic bench exists.
   * - R9
     - The NAND SR latch can converge at DC to its metastable point, and a failed operating point silently becomes a transient one.
     - minor
     - Nodesets on the SR latch in every deck that includes it, bias current printed from a transient, and the wake bench alternates the expected decision every cycle.
     - Wake and current rows. At tt, wake_ns (11.22), pd_na (10.25) and active_ua (111.15) are the same to the last printed digit with every nodeset removed (run outside CI with ``scripts/run_deck.tcl``).
   * - R10
     - An offset bisection on the whole analog path costs up to 11 minutes a sample.
     - minor
     - Offset on core, bias and clock generator only, one transient with a 0.5 mV vth staircase.
     - The README's table of ngspice CPU time for every bench.
