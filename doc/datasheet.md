# Rail bounce sampler

The rail bounce sampler records the amplitude distribution of a microcontroller's 1.2 V core rail on chip, in IHP SG13G2 with sg13_lv devices. It is meant for conducted-injection tests, where firmware engineers must tell a bounce of the core rail from a direct hit on the output buffers. A compensated divider brings the rail down by four, a transmission-gate sample-and-hold takes a sample at every falling clock edge, and a preamplifier with a StrongARM latch compares the held sample with one tap of a 64-tap resistor string. A sweep sequencer in standard cells steps the tap and counts how often the rail lies above it, which gives the rail's cumulative distribution.

The earlier sensor of this kind (On-Chip Noise Sensor for Integrated Circuit Susceptibility Investigations, Section IV) sent its held sample off chip through an analog output buffer. That buffer needed a spare pin and a thick output supply of its own, and its bandwidth and the package limited what could be seen. We moved the comparison on chip against the string, so only counts leave the block. The pin and the output supply are gone, and the price is one decision a sample, which the sequencer collects at 50 MS/s.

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

The attenuator is a 40 kohm rppd divider with MIM and gate capacitance across its top leg, compensated with the S/H tracking as its load. The S/H switch is an NMOS with a small PMOS beside it and a dummy on the held side driven by the opposite phases. The preamp's outputs are shorted while the S/H tracks and released with the sample, so each decision integrates held minus vth from zero. The latch is a PMOS-input StrongARM with a NAND SR latch behind it.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| rail | analog in | sensed rail | the rail under test, 0.8 to 1.6 V, about 30 uA into the divider at 1.2 V |
| reflo, refhi | analog in | reference | ends of the string, 0.2 and 0.4 V at the bench |
| clk | in | vddq | 50 MHz sample clock, the sample is taken at its falling edge |
| pd | in | vddq | power-down, high stops the bias and every analog block |
| tap0 to tap63 | in | vddq | one-hot tap select from the sequencer |
| cmp | out | vddq | 1 when rail/4 lies above the selected tap |
| vddq | supply | | quiet supply of every analog block |
| vss | ground | | |

Tap k sits at reflo + k (refhi - reflo) / 64, so with the bench levels tap 0 is 0.2 V (0.8 V on the rail), tap 56 is 0.375 V (1.5 V on the rail) and one step is 3.125 mV (12.5 mV on the rail).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vddq | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Sensed rail | 0.8 | 1.2 | 1.6 | V |
| Sensed rail source impedance | | 10 | | ohm |
| reflo | | 0.2 | | V |
| refhi | | 0.4 | | V |
| Clock | | 50 | | MHz |

The corners of every figure below are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 125 C, passives bcs). Every figure is taken with the rail driven through that source impedance. The sampler draws a kick of charge from its rail pin at the sampling instant, so the sample and the pedestal move with the resistance of the sense line.

## Timing

A period starts at the rising clk edge and lasts 20 ns.

| Event | Time at tt | Note |
|---|---|---|
| sample taken, sh falls | clk fall (10 ns) plus about 0.1 ns | two gates after clk |
| latch fires, lat rises | about 1.2 ns after the sample | the preamp integrates held minus vth until then |
| S/H tracks again, sh rises | about 2 ns after lat | the latch has resolved |
| cmp valid | at most 2 ns after lat | held in the SR latch until the next decision |
| tap moves | next rising clk edge | the new vth settles while the S/H tracks |

## Sequencer

The sequencer (rtl/sweep_sequencer.sv) runs on the rising clk edge. On start it releases pd, waits 26 cycles (520 ns) for the bias and preamp to wake, and then visits the taps of the sweep. For each tap it drives the one-hot line and counts the next N registered decisions with cmp = 1. The decision registered at the edge that moves the tap still belongs to the previous tap, so a tap takes exactly N cycles. The count leaves with valid for one cycle, and after the last tap pd is raised again and busy drops. A start during a sweep is ignored, and reset returns every output to its idle value.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 50 MHz sample clock |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | starts a sweep |
| full | in | 1 | 0 for every eighth tap, 1 for all 64 |
| decisions | in | 8 | decisions counted at each tap, 0 is read as 1 |
| cmp | in | 1 | comparator decision |
| pd | out | 1 | analog power-down, high when idle |
| tap | out | 64 | one-hot tap select |
| count | out | 8 | hits at the tap just finished |
| index | out | 6 | that tap |
| valid | out | 1 | count and index are new |
| busy | out | 1 | a sweep is running |

| Sweep | Taps | Cycles with N = 12 | Time at 50 MHz |
|---|---|---|---|
| coarse (full = 0) | 0, 8, ..., 56 | 26 + 8 x 12 | 2.4 us |
| full (full = 1) | 0 to 63 | 26 + 64 x 12 | 15.9 us |

The stock OpenROAD flow takes the sequencer to a routed block on sg13g2_stdcell (see the characteristics below).

## Electrical characteristics

Every figure comes from the whole sign-off run of `.ci/run` on a clean clone of commit 532e412 (`signoff run signoff/sampler.toml`), unless the table says otherwise. "Extracted" means the drawn core from Magic's extraction with the string, bias and clock generator as schematics with estimated wire loads. "Model" means the real-number model with its parameters from block runs at the same corner.

| Parameter | Condition | Limit | tt | slow_cold | fast_hot | View |
|---|---|---|---|---|---|---|
| Attenuator gain departure, DC to 500 MHz | rail 0.8 to 1.6 V, S/H tracking | at most 0.5 dB | 0.20 | 0.27 | 0.19 | extracted |
| Hold pedestal, 100 ps before lat rises | held 0.2 / 0.3 / 0.4 V, tap 32 | at most 2 mV | 0.45 / 0.73 / 0.67 | 0.57 / 0.56 / 1.01 | 1.58 / 0.74 / 0.52 | extracted |
| Hold pedestal, 100 ps before lat rises | held 0.2 / 0.3 / 0.4 V, taps 0 / 32 / 63 | at most 2 mV (project) | 0.72 / 0.73 / 0.70 | 0.54 / 0.56 / 0.51 | 0.81 / 0.74 / 0.73 | extracted |
| Held at the latch edge minus the attenuator's DC output | held 0.2 / 0.3 / 0.4 V, taps 0 / 32 / 63 | none | +0.26 / +0.23 / +0.22 | +0.52 / +0.47 / +0.48 | +0.19 / +0.23 / +0.21 | extracted |
| Decision time from lat | 5 mV overdrive, vcm 0.2 / 0.4 V | at most 2 ns | 0.94 / 0.94 | 1.39 / 1.39 | 0.80 / 0.78 | extracted |
| Offset sigma, untrimmed | 30 seeded samples | at most 3 mV | 1.78 | | | extracted |
| Wake-up, pd release to first valid decision | first release after the supply comes up, bias start-up included | at most 500 ns | 72.2 | 72.9 | 72.1 | extracted |
| Bias current 1 us after a supply ramp | ramps of 10 ns, 1 us and 1 ms from the zero-current state, least | at least 1 uA | 10.4 | 6.5 | 16.9 | schematic |
| Active current | 50 MS/s, vddq plus the rail's draw | at most 300 uA | 144.5 | | | extracted |
| Power-down current | vddq, attenuator excluded | at most 50 nA (stretch) | 12.6 | | | extracted |
| Input impedance, least | DC to 1 GHz | at least 1 kohm (stretch) | 1154 | 1105 | 1212 | extracted |
| Fast bounce, crest recorded against DC | 150 mV at 350, 400 and 500 MHz on 1.2 V and 500 MHz on 1.45 V, worst, at the sampler's own sampling instant | at most 0.5 dB (project) | 0.37 | 0.45 | 0.38 | extracted |
| Sampling instant, lead on the sh midpoint | 150 mV, the four cases | none | 27 to 36 ps | 62 to 83 ps | 18 to 23 ps | extracted |
| Coarse sweep, count against the ideal arcsine | bench bounce, 12 decisions a tap | at most 1 count | 0.21 | 0.21 | 0.21 | extracted, with the sequencer in d_cosim |
| Coarse sweep, least margin of held over vth at the latch edge | bench bounce, samples at 1.5 degrees | none | 0.49 mV | 0.16 mV | 0.60 mV | extracted |
| Trip point against the ideal tap, on the rail | taps 8, 32, 56, worst | at most 6.25 mV (project) | 0.13 | 0.10 | 0.74 | extracted |
| Model's 50 percent point against the transistors' | taps 8, 32, 56, on the rail | at most 8 mV | 0.46 | 0.39 | 0.27 | model |
| Attenuator ratio taken by the model | fitted from 0.8 to 1.6 V | 0.2475 to 0.2525 (project) | 0.2500 | 0.2500 | 0.2500 | extracted block run |
| Sequencer testbench failures, unknown outputs after reset | Icarus | 0 | 0, 0 | | | RTL with the model |
| Sequencer routing violations, setup and hold slack | stock flow, 50 MHz, 5 percent derate | 0, at least 0 ns | 0, 13.05 ns, 0.076 ns | | | routed, worse of the slow and fast libraries |

The flatness is set at slow_cold with the rail at 1.6 V, where node a sits at 0.4 V and the NMOS switch has the least overdrive. The pedestal is read 100 ps before lat rises, where the comparator uses held. C2 holds node a at about the capacitance of held, so the switch's channel charge splits evenly between them whatever the edge rate, and the dummy of exactly half the switch cancels it. With the selected tap on held, as for every decision near that rail, the pedestal is within 0.81 mV at every corner and held value, and 1.18 mV or less at the crossings of the supply, process and temperature ranges. With held 100 mV from the selected tap the preamp's swing pulls held by up to 2.4 mV more, which brings the tap 32 case to 1.58 mV at fast_hot with 0.2 V held and above 2 mV at two crossings (2.51 mV at worst, at ss, 1.08 V and 125 C with 0.4 V held, make crossings run by hand). Such a sample lies far from the tap, so the pull does not move a decision. The fast bounce row takes the recorded crest at the sampler's own sampling instant, which leads the sh midpoint by the figure in the table, and a bounce is asynchronous to the clock, so that lead shifts no recorded value. Two of the sweep's twelve samples at tap 32 fall within 1 mV of the tap, so 5, 6 and 7 all meet the sweep row. The wake-up figures are for the first pd release after the supply comes up, with the rail stepping 20 mV either side of four times tap 32 at every cycle (5 mV at the comparator), and each corner needs four cycles there.

The noise at the comparator input is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench integrates the preamp's and the latch's input-referred .noise over the bandwidth at the latch edge and adds kT/C of the hold capacitor. It gives 0.98, 1.90 and 0.64 mV rms at tt, slow_cold and fast_hot, and the latch term, taken at its DC balance point, probably reads high.

## Curves

The three curves below were made by `make plots` on the extracted core of commit 532e412, the same circuit as the tables above.

The attenuator's gain against frequency with the rail at 1.2 V (AC with the S/H tracking, extracted core, `make plots`):

![Attenuator gain](attenuator_gain.png)

The pedestal magnitude against the held value with tap 32 selected (pedestal bench, extracted core, `make plots`):

![Pedestal](pedestal.png)

The decision time from the latch clock edge against the overdrive at vcm 0.2 V (decision bench, extracted core, `make plots`):

![Decision time](decision_time.png)

The distribution on the model with the bench bounce (150 mV at 20.83 MHz around 1.2 V), 1536 decisions a tap over 384 sampling phases, against the ideal arcsine. The plot shows taps 16 to 48. It was made by `make distribution` with the model parameters of the clean-clone sign-off run of 532e412 at tt. Taps 21 to 43 lie within 0.006 of the ideal, and the largest differences are +0.031 at tap 44 and -0.030 at tap 20, at the bounce's edges, where the estimated noise smears the step.

![Distribution](distribution.png)

## Layout

The core (attenuator, sample-and-hold, preamp and latch) is drawn by layout/core.tcl in Magic from the kit's device generators. Every device is placed at explicit coordinates and every wire drawn as an explicit path. It is 17,451 um2 with 774 fF of extracted wiring capacitance, clean in the kit's DRC and matched in LVS (`signoff run signoff/core.toml`). The input pairs are common-centroid, the attenuator's resistors share one column with end dummies, and C1, C2 and the hold capacitor are unit MIM arrays under a TopMetal2 lid on vss. The latch sits above the preamp pair as two mirror images about the pair's axis, with its own tap ring, and its trip point lay -0.14 to -0.90 mV from held at taps 0, 8, 32, 56 and 63 over the three corners (`make systematic-offset` on 628a1ea, before node a was matched to held and the neutralization enlarged). The supplies are TopMetal1 straps with via arrays, under 1 ohm from the port to every block but the attenuator.

![Core layout](core_layout.png)

## Model

model/sampler_model.sv is a real-number SystemVerilog model of the analog path for Icarus. It samples gain times the rail at each falling clk edge, adds the pedestal as a parabola through its values at held 0.2, 0.3 and 0.4 V, and compares held plus the offset and a seeded Gaussian noise with the selected tap after the latch delay and decision time. A decision is unknown while pd is high, before the wake time after pd falls, and while the tap lines are not one-hot. The model bench (`scripts/model_bench.tcl`) takes every parameter from block runs of the extracted core at the same corner.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain | 0.25000 | 0.25000 | 0.25001 |
| pedestal at held 0.2 / 0.3 / 0.4 V (mV) | 0.28 / 0.23 / 0.20 | 0.53 / 0.47 / 0.44 | 0.23 / 0.22 / 0.20 |
| offset (mV) | -0.28 | -0.53 | -0.03 |
| noise, estimate (mV rms) | 0.98 | 1.90 | 0.64 |
| clk fall to sh fall (ns) | 0.10 | 0.14 | 0.07 |
| clk fall to lat rise (ns) | 1.33 | 1.51 | 1.34 |
| decision time (ns) | 0.94 | 1.39 | 0.79 |
| wake time (ns) | 72.2 | 72.9 | 72.1 |

The model reads held at one instant, 100 ps before lat rises. Its pedestal is held there minus gain times the rail, fitted at the trip points of taps 8, 32 and 56, and its offset is the trip point minus gain times the rail minus that pedestal. The pedestal rows measure held at the same instant, one with tap 32 selected at every held value, where held far from the tap adds the preamp's pull, and one with the tap on held.
