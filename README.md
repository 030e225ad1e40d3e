# Rail bounce sampler

An on-die supply-noise sampler for a microcontroller's 1.2 V core rail, in IHP SG13G2 with sg13_lv devices. A pole-zero compensated divider brings the rail down by four, a transmission-gate sample-and-hold takes a sample at every falling clock edge, and a PMOS-input preamplifier with a PMOS-input StrongARM latch compares the held value with one tap of a 64-tap resistor string. A sweep-and-count sequencer steps the tap and counts how often the rail lies above it, which gives the rail's cumulative distribution on chip during conducted-injection tests.

The earlier sensor of this kind (On-Chip Noise Sensor for Integrated Circuit Susceptibility Investigations, Section IV) sent the held sample off chip through an analog output buffer, which needed a spare pin and a thick output supply. Here the comparison is made on chip against the string and only counts leave the block, so the pin and the output supply are gone. The price is one decision a sample, so a distribution takes many samples, which the sequencer collects at 50 MS/s.

## Block diagram

```
 rail --> attenuator --a--> sample_hold --held--> preamp --> latch --cmp--> sweep_sequencer
          (1/4, 30 uA)      (TG + dummy,           ^ inn                      |  pd, tap[63:0]
                             200 fF)               |                          |  count, index, valid
 reflo --> dac (64 rppd, one-hot NMOS) --vth-------+  <------- tap[63:0] -----+
 refhi -->                                                                    |
 clk ----> clockgen --sh, shb, lat--> sample_hold, latch                      |
 pd -----> bias (beta multiplier, start-up) --pbias--> preamp  <----- pd -----+
```

| Block | File | Ports |
|---|---|---|
| attenuator | circuits/attenuator.spice | rail a vss |
| sample_hold | circuits/sample_hold.spice | a held sh shb vddq vss |
| preamp | circuits/preamp.spice | inp inn outp outn sh pbias vddq vss |
| latch | circuits/latch.spice | inp inn lat cmp vddq vss |
| core | circuits/core.spice | rail vth sh shb lat pbias cmp vddq vss |
| dac | circuits/dac.spice (written by scripts/dac_netlist.tcl) | reflo refhi tap0 ... tap63 vth vss |
| bias | circuits/bias.spice | pd pbias vddq vss |
| clockgen | circuits/clockgen.spice | clk pd sh shb lat vddq vss |
| sampler | circuits/sampler.spice | rail reflo refhi clk pd tap0 ... tap63 cmp vddq vss |
| sweep_sequencer | rtl/sweep_sequencer.sv | clk rst_n start full decisions[7:0] cmp pd tap[63:0] count[7:0] index[5:0] valid busy |

The preamp's outputs are shorted while the S/H tracks and released with the sample, so the latch sees held minus vth integrated over the 1.2 to 1.3 ns before its edge and nothing of the input's history. NMOS sinks take half of each branch, which doubles the load resistance at the same common mode. The string's output carries 350 fF of decoupling against the ripple that the preamp tail puts on vth in track.

cmp is 1 when rail/4 lies above the selected tap. Tap k sits at reflo + k (refhi - reflo)/64, so with the bench levels of 0.2 and 0.4 V tap 0 is 0.8 V on the rail and tap 56 is 1.5 V. The sample is taken as sh falls at the falling clk edge, the latch fires 1.2 ns later at tt, and the S/H returns to track 2 ns after that. The sequencer moves the tap on the rising edge, while the S/H tracks.

## Results

The figures come from the whole run of `.ci/run` on a clean clone of commit 532e412 (`signoff run` of signoff/core.toml and signoff/sampler.toml on 8 cores), and both configurations end in SIGNOFF PASS. The commits after it change only the documents and the plots. The core (attenuator, sample-and-hold, preamp and latch) is simulated from Magic's extraction of its hand-drawn layout, with capacitance only. The string, the bias and the clock generator are schematics with estimated wire loads, so signoff labels such a mixed run "schematic". The model's figures come from the real-number model with parameters from block runs at the same corner, and the logic and flow figures from Icarus and the stock OpenROAD flow.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| attenuator_flatness, worst over rail 0.8 to 1.6 V | at most 0.5 dB | 0.197 | 0.269 | 0.187 | met (extracted core) |
| pedestal 100 ps before lat, tap 32, held 0.2 / 0.3 / 0.4 V | at most 2 mV | 0.45 / 0.73 / 0.67 | 0.57 / 0.56 / 1.01 | 1.58 / 0.74 / 0.52 | met (extracted core), missed at two crossings run by hand, pending |
| pedestal_on_tap, taps 0 / 32 / 63 at held 0.2 / 0.3 / 0.4 V (project row) | at most 2 mV | 0.72 / 0.73 / 0.70 | 0.54 / 0.56 / 0.51 | 0.81 / 0.74 / 0.73 | met (extracted core), and at every crossing |
| decision_time, vcm 0.2 / 0.4 V | at most 2 ns | 0.94 / 0.94 | 1.39 / 1.39 | 0.80 / 0.78 | met (extracted core) |
| offset_sigma, 30 samples | at most 3 mV | 1.78 | | | met (extracted core), tt in CI |
| wake_time | at most 500 ns | 72.2 | 72.9 | 72.1 | met (extracted core) |
| bias_startup, worst of ramps of 10 ns, 1 us and 1 ms | at least 1 uA | 10.4 | 6.5 | 16.9 | met (schematic, the bias is not drawn) |
| active_current | at most 300 uA | 144.5 | | | met (extracted core) |
| model_agreement | at most 8 mV | 0.46 | 0.39 | 0.27 | met (model against the extracted core) |
| model_gain (project row) | 0.2475 to 0.2525 | 0.2500 | 0.2500 | 0.2500 | met (block run of the extracted core) |
| trip_error, worst of taps 8, 32 and 56 (project row) | at most 6.25 mV | 0.13 | 0.10 | 0.74 | met (extracted core) |
| sweep_typical | at most 1 count | 0.21 | | | met (extracted core) |
| sweep_corners | at most 1 count | 0.21 | 0.21 | 0.21 | met (extracted core) |
| fast_bounce, worst of four cases (project row) | at most 0.5 dB | 0.37 | 0.45 | 0.38 | met (extracted core) |
| logic_bench, logic_reset | 0 | 0, 0 | | | met (Icarus) |
| flow_violations, flow_setup, flow_hold | 0 violations, slack at least 0 ns | 0, 13.05 ns, 0.076 ns | | | met (stock flow, worse of its slow and fast corners) |
| input_impedance (stretch) | at least 1 kohm | 1154 | 1105 | 1212 | met (extracted core) |
| powerdown_current (stretch) | at most 50 nA | 12.6 | | | met (extracted core) |

The pedestal rows read held 100 ps before lat rises, where the comparator uses it. C2 brings node a to about the capacitance of held, so the switch's channel charge splits evenly between them at any edge rate, and the dummy of exactly half the switch cancels it within 1 mV at every corner and held value. With the selected tap on held the pedestal is -0.81 to -0.51 mV, and held at the latch edge lies 0.19 to 0.52 mV above node a's DC value. With held 100 mV from the selected tap the preamp's swing pulls held by up to 2.4 mV more, and the 2.6 um neutralization balances that pull between held below and above vth. At two of the seven crossings, run by hand with make crossings, the tap 32 case misses (2.51 mV at worst, at ss, 1.08 V and 125 C with 0.4 V held), and signoff/pending lists them. The on-tap case is 1.18 mV or less at every crossing.

The sweep samples at 1.5 degrees from the bounce's zero crossing, taken from the measured sh instant. It counts 12, 12, 12, 9, 6, 3, 0 and 0 for taps 0 to 56 at every corner, against ideal counts of 12, 12, 12, 8.79, 6, 3.21, 0 and 0. Two of the twelve samples at tap 32 lie within 1 mV of the tap at node a. The least margin of held over vth at the latch edge is 0.49, 0.16 and 0.60 mV at tt, slow_cold and fast_hot, all at tap 32, and every decision follows the sign of that margin. `make sweep-worst-phase` at slow_cold with the samples at 15 degrees counted within 0.79 of the ideal on 628a1ea, before node a was matched to held, and has not been run since.

The comparator's trip point through the string lay -0.14 to -0.90 mV from held at taps 0, 8, 32, 56 and 63 over the three corners, and the latch's kick on held and vth 7.0 to 11.7 mV (make systematic-offset and make kickback on 628a1ea, before node a was matched to held and the neutralization enlarged, not run since). Cutting the kick is the next change.

The planted faults of signoff/sampler.toml are judged at every corner. The sequencer that counts the decision at the tap change fails the logic bench, and the attenuator leg one unit short fails the flatness row and the model_gain row, where the gain moves to 1/3. The dummy driven by the wrong phase fails the pedestal row (49 to 78 mV). The layout's dummy gate on the wrong phase fails LVS (signoff/core.toml).

The drawn core is 17,451 um2 with 774 fF of extracted wiring capacitance, and it is clean in the kit's DRC and matches its schematic in LVS. Its picture is doc/core_layout.png. signoff/pending lists every row and part that is still open, with its reason, and CI prints it.

## Tools

The project needs these tools on the path:

| Tool | Used for |
|---|---|
| signoff | the sign-off of every row, fault and locked limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list |
| ngspice 45 with XSPICE and the Icarus d_cosim shim | every bench |
| Icarus Verilog 13 | the sequencer in d_cosim and its smoke bench |
| Yosys with read_slang | the sequencer's synthesis check |
| tclsh with tcllib | measurement scripts and their tests |
| Magic with the kit's device generators | the drawn core and its extraction |
| KLayout's Python module ($PYTHON_EXE) | the layout picture only, because Magic's batch plot draws outlines |
| OpenROAD-flow-scripts in $FLOW_HOME (platform ihp-sg13g2) | the sequencer's stock flow, the flow bench |
| gnuplot 6 (Debian's gnuplot-nox) | the datasheet's plots, made by hand and not in CI |
| the IHP SG13G2 kit under $PDK_ROOT | device models |

## Use

The main job is the whole-circuit coarse sweep at tt, which prints every tap's count beside its ideal:

    make sweep

The tests build the sequencer from source, check the generated string netlist, run the Tcl tests and then the whole sign-off:

    make test

The layout of the core is built from its Magic Tcl script into build/layout/core.gds, and every bench of signoff/sampler.toml simulates Magic's extraction of it. signoff/core.toml takes the drawn core alone through DRC, LVS and the flatness row:

    make layout
    make layout-png

The runs that cover the plan's review are make targets run by hand. They take the core from its extraction (make extract), and each writes its run folder under build/decks:

| Target | Run |
|---|---|
| make preamp | preamp gain and pair Vsd minus Vdsat at vcm 0.2 V at fast_hot, tt and slow_cold |
| make preamp-edge | preamp output differential at the latch edge against held minus vth, at the three corners |
| make kickback | latch kickback onto held and vth at lat rise and fall, at the three corners |
| make systematic-offset | comparator trip point minus held at taps 0, 8, 32, 56 and 63 at the three corners |
| make sweep-worst-phase | whole-circuit sweep at slow_cold with the samples at the worst phase (15 degrees), written to build/decks/sweep_worst_phase.txt |
| make offset-corners | 30-sample offset sigma at slow_cold and fast_hot |
| make margin | coarse-sweep margin at the comparator input against the sampling phase |
| make settling | core at slow_cold with the bench bounce, each sample's error against rail/4 |
| make pedestal-edges | pedestal at fast_hot, 0.2 V held, sh fall of 30 to 150 ps with aligned phases |
| make crossings | each block's shortest bench at the crossings of the supply and temperature ranges |
| make plots | the datasheet's curves of attenuator gain, pedestal and decision time at the three corners |
| make distribution | the full 64-tap distribution on the model, with the parameters of the last sign-off run at tt |
| make cpu | each bench's ngspice CPU time from the last sign-off run |

`tclsh scripts/run_deck.tcl CORNER DECK` runs any deck by hand at one of the three corners or at the crossings (slow_hot, fast_hot_lv, fast_cold, sf, fs, slow_bcs, fast_wcs).

## CPU time

ngspice CPU time of each bench of signoff/sampler.toml in the whole run of `.ci/run` on a clean clone of commit 532e412 with 8 cores, one thread a run, from `make cpu`. Two runs of `make plots` at the lowest priority shared the machine. The rows of signoff/sampler.toml took 58 minutes of wall time and its planted faults 22 minutes more, and `.ci/run` took about 100 minutes in all, against 42 minutes for the run of 628a1ea. Decks ran about twice as long on this machine as in that run: the pedestal deck on the circuit of 628a1ea took about 240 s here with eight runs at once, against 112 s there. The pedestal_on_tap row adds nine pedestal runs. The sweep's longest run took 23 minutes, so the sweep and model benches are given 40 minutes. signoff/core.toml adds under a minute.

| Bench | Runs | CPU in all (s) | Longest run (s) | Longest at |
|---|---|---|---|---|
| attenuator_ac | 3 | 7 | 3.4 | slow_cold |
| current | 1 | 378 | 378.1 | tt |
| decision | 6 | 987 | 171.8 | tt_vcm_0.4 |
| fast_bounce | 12 | 3789 | 643.0 | tt_bounce_case_1 |
| flow | 1 | command bench, not timed here | | |
| logic | 1 | command bench, not timed here | | |
| model | 3 | command bench, not timed here | | |
| offset | 30 | 9142 | 352.4 | tt_sample_30 |
| pedestal | 18 | 3475 | 228.3 | fast_hot_vheld_0.3 |
| startup | 3 | 3 | 0.9 | slow_cold |
| sweep | 3 | 4170 | 1401.3 | fast_hot |
| wake | 3 | 800 | 336.3 | fast_hot |

The model bench runs eleven ngspice decks of its own at each corner, about 64 minutes of CPU and 22 minutes of wall time a corner in this run. The flow bench takes about 2 minutes on 8 cores, and the logic bench a few seconds.

## Documents

- doc/datasheet.md: the datasheet, with pins, timing, the sequencer and the electrical characteristics.
- doc/design_review.rst: the plan's review findings and the runs that cover them.
- doc/design_notes.md: each design failure met, with its cause and fix.
- doc/core_layout.png: the drawn core, written by `make layout-png` from the built GDS.
