# feltank

feltank is a 2.4 GHz digitally tuned LC oscillator for SKY130. Its resonator is a series-connected
two-port transformer (two 0.53 nH windings at k = 0.9), tuned by a 4-bit switched MIM bank, and a
complementary cross-coupled pair sustains it from a PMOS tail DAC. After enable, a 4-bit
successive-approximation search sets the tail code so that the differential peak amplitude meets
twice the amplitude reference (1.0 V for amp_ref = 0.5 V) through a peak detector, adds half a tail
step to centre the result, and then raises done. A CML buffer drives the differential clock output.

```
            iref    amp_ref                        cal_clk   en
             |        |                               |      |
          +------+    |                        +-------------------+
          | bias |    |         comp           |     sar_cal       |
          +------+    |   +-------------+ <--- | synchroniser, SAR |---> done
           |   |      |   | comparator  |      +-------------------+
           |   |   +---------------+    |              | code[3:0], half step
           |   |   | peak_detector |----+              v
           |   |   +---------------+           +------------+
           |   |         ^                     |  tail_dac  |
           |   +---------|-------------------->+------------+
           |             |                           | tail
           |      tankp  |  tankn              +------------+
           |   +---------+------+--------------|    pair    |
           |   |                |              +------------+
           |   |   resonator    |              +------------+
           |   |  (transformer) |--------------|  cap_bank  | <-- band[3:0]
           |   +----------------+              +------------+
           |             |
           |      +------------+
           +----->| cml_buffer |---> outp, outn
                  +------------+
```

The pair, the tail DAC and the bank are drawn as one cell, the core, by layout/draw_core.tcl, and
every whole-circuit bench simulates its extracted netlist with the resistance of its drawn current
paths and the inductance of its tank lines. The resonator stays a lumped model outside the core, and
the other blocks are simulated from their schematics.

## Operation

- While en is low, the search holds tail code 1000 (8, the middle of the 4-bit range) and done is
  low. The DAC's gates for the base current and code 1000 already sit on its bias line, and one
  switch at its output cuts the current. en must be low while vdd comes up, since it is the search's
  only reset.
- When en rises the oscillator starts at code 1000 and mid band current. Two flops synchronise en
  to cal_clk, then each bit takes two clocks: the trial code is applied on one rising edge and the
  comparator's decision, taken at least 30 ns later, is read two edges after it.
- A bit is kept while the detected swing is below the reference. The final code comes with half a
  tail step, so the calibrated amplitude lies within half a step of 1.0 V.
- done rises one clock after the final code and half step are applied, when the swing has settled:
  220 ns after en when en rises just after a clock edge. After done the code stays fixed until en
  falls. A new band code needs a new enable.
- The band code scales the DAC's unit current with the tank's loss (2.1 times the unit at band 15
  as at band 0), so each band keeps about the same relative range of tail codes.

## Results

Every figure below is from sign-off run 6 (`signoff run signoff/feltank.toml`, 2026-12-24, on the
design as committed with these results), with the drawn core extracted, its wiring network in, and
the resonator as its lumped model. Amplitude and done time are the worst of the nominal run and four
mismatch samples at each corner. Margin is the distance to the nearer limit as a share of it. The
model's figures (phase noise and agreement) take their parameters from block simulations at the same
corner.

| row | limit | worst | at | margin | status |
|---|---|---|---|---|---|
| coverage_low, frequency at band code 15 | at most 2.25 GHz | 2.1750 GHz | ff_cold | 3.3% | met |
| coverage_high, frequency at band code 0 | at least 2.55 GHz | 2.6424 GHz | ss_hot | 3.6% | met |
| coverage_low_stretch | at most 2.2 GHz | 2.1750 GHz | ff_cold | 1.1% | met (stretch) |
| coverage_high_stretch | at least 2.6 GHz | 2.6424 GHz | ss_hot | 1.6% | met (stretch) |
| startup, 90% after enable, mid band, code 1000 | at most 30 ns | 13.9 ns | ss_cold | 54% | met |
| function_typical, calibrated amplitude | 0.85 to 1.15 V | 1.0041 V | tt | 13% | met |
| function_corners, nominal devices | 0.85 to 1.15 V | 0.9795 to 1.0041 V | ff_hot, tt | 13% | met |
| amplitude, with mismatch, every corner | 0.85 to 1.15 V | 0.9545 to 1.0351 V | ss_hot, ff_cold | 10% | met |
| done_time, with mismatch | at most 250 ns | 219.8 ns | ss_cold sample 3 | 12% | met |
| power after calibration, mid band, with the next stage's input pair on vdd | at most 16 mW | 11.95 mW | tt | 25% | met |
| output_swing, clock output | at least 0.44 V | 0.675 V | ff_cold | 53% | met |
| pushing, mid band, from the calibrate bench | at most 40 MHz/V | 11.7 MHz/V | ss_hot | 71% | met |
| phase_noise, Leeson estimate at 1 MHz (model) | at most -110 dBc/Hz | -121.5 dBc/Hz | ff_hot | 11.5 dB | met |
| phase_noise_typical_stretch (model) | at most -116 dBc/Hz | -123.3 dBc/Hz | tt | 7.3 dB | met (stretch) |
| model_agreement, calibrated amplitude | at most 10% | 3.4% | ff_cold | 66% | met |
| logic_bench, failed checks | none | 0 | | | met |
| logic_reset, unknown outputs after reset (Icarus) | none | 0 | | | met |
| logic_routed, violations after routing | none | 0 | | | met |
| logic_setup_slow, logic_hold_slow | at least 0 ns | 0.559 ns, 0.687 ns | slow Liberty | | met |
| logic_setup_fast, logic_hold_fast | at least 0 ns | 1.280 ns, 0.211 ns | fast Liberty | | met |
| function_band_15 (own) | 0.85 to 1.15 V | 0.9653 V | ss_hot, band 15 | 14% | met |
| function_band_0 (own) | 0.85 to 1.15 V | 0.9961 V | ff_cold, band 0 | 15% | met |
| amplitude_band_15 (own), with mismatch | 0.85 to 1.15 V | 0.9544 V | ss_hot, band 15, sample 3 | 12% | met |
| amplitude_band_0 (own), with mismatch | 0.85 to 1.15 V | 0.9892 V | ff_cold, band 0, sample 3 | 14% | met |
| output_swing_next_stage (own) | at least 0.6 V | 0.675 V | ff_cold | 13% | met |
| buffer_next_stage_steering (own) | at least 99% | 99.89% | ff_hot | 0.9% | met |
| bank_stress (own), every switch node from enable | at most 1.95 V | 1.082 V | ff_cold | 45% | met |
| bank_stress_band_0 (own) | at most 1.95 V | 1.034 V | ff_cold, band 0 | 47% | met |
| dac_range_band_15 (own), final tail code | at most 14 | 11 | ss_hot, band 15 | three codes | met |
| dac_headroom_band_15 (own), VSD - VDSAT | at least 0.1 V | 0.164 V | ss_hot, band 15 | 64% | met |
| detector_running (own), in the whole circuit | at most 3% | 2.66% | ss_hot | 11% | met |
| detector_threshold (own), sinusoids | at most 3% | 1.42% | ff_cold | 53% | met |
| detector_threshold_lopsided (own) | at most 3% | 2.18% | ff_cold | 27% | met |
| detector_mismatch (own), trip sigma, 30 samples | at most 1% | 0.770% | tt | 23% | met |
| comparator_low_common_mode (own), 2 mV at 0.55 V | at most 8 ns | 2.88 ns | ss_cold | 64% | met |
| comparator_high_common_mode (own), 2 mV at 1.0 V | at most 8 ns | 1.26 ns | ss_cold | 84% | met |
| comparator_decisions (own) | none | 0 | every corner | | met |
| sar_search (own) | none | 0 | every corner | | met |

Every figure of the calibrate, band and start-up benches comes from the drawn core with its wiring
network, behind the tank lines' inductance, with the other blocks as schematics; the detector,
comparator, sar and buffer benches simulate those blocks' schematics alone. signoff reports the rows
as met on the schematic, since part of every run is schematic. Pushing is read from the calibrate
bench's own supply step after done. The band bench bounds the lumped line: band code 0 runs with
the whole line ahead of the core (its frequency reads low) and band code 15 with only the feed ahead
of every capacitor (it reads high). Three planted faults are caught, each on the shortest bench whose
row it fails: the transformer's secondary entered from its far end stops the tank, and the
comparator's inputs swapped send the search the wrong way, both failing function_typical (the
calibration at tt alone), and a search that keeps a bit when the swing is above the reference fails
logic_bench.

At typical and mid band the search ends on tail code 4 with the half step, with the tank at
2.297 GHz. doc/datasheet.rst gives the characteristics over the corners, with plots. Rows that
are not met and parts not built are listed in signoff/pending, which CI prints. Every row that
gates is met. The specification's later work, a three-port resonator and a frequency-locked band
search, is not built yet and stands there. The bank's own stretch row range_ff (at least 1300 fF
from band code 0 to 15 at 2.55 GHz) is missed at two of its three corners, worst 1133.8 fF at
ff_cold (CI run of commit 80870cd, 2026-12-24), and gates nothing.

## Drawn core

![drawn core](doc/core_layout.png)

The core is 99.5 x 280.0 um (27,870 um2 of drawn shapes, signoff's area figure). The bank sits at
the resonator's ports, the pair below it and the DAC at the bottom, all on the tank's axis (tankp
left, tankn right). The tank lines are metal4 and metal5 planes over the bank's MIM columns, fed from
the bank's middle: the core's tankp and tankn pins lie on the planes between the two fixed MIMs,
with bits 3 and 2, the largest, on either side of them, and metal5 carries the lines on over the
pair's drains. Each bit is one MIM a side with its switch between them. The
pair is interdigitated in two-finger units with end dummies inside a substrate guard ring, and the
DAC's half units stand in a common-centroid array with a ring of dummies inside an n-tap ring and a
substrate ring. The DAC's vdd pin is the core's, on a metal4 sheet 52 um wide; vss leaves on both
sides at the pair; the control pins are metal2 on the left edge. Every device is drawn by the kit's
own Magic generators, and the script holds the placement, routing and matching.

| drawn | not drawn |
|---|---|
| pair, tail DAC, bank, tank lines, tail line, supply trunks, guard rings | the transformer (a lumped model outside the core, connected at tankp and tankn) |
| | peak detector, comparator, CML buffer, bias, kit cells of the logic (simulated from their schematics) |
| | sar_cal (taken through the stock OpenROAD flow on its own, not joined to the core) |

Magic extracts capacitance only. The layout script records every piece of metal and every via array
on the tank's paths and the supply trunks as it draws them, and scripts/wiring.py turns the record
into a resistor a path in the merged extraction: squares times the sheet resistance and cuts times
the cut resistance of Magic's technology file at typical, scaled at each corner by the kit's own
parameters and with their temperature coefficients. Each path moves the terminals of the devices it
feeds onto a node of its own, so that signoff still matches the netlist to the schematic. The
transistor models carry their own diffusion contacts; the MIM model is a bare capacitor, so each bank
MIM's plate and top contacts are recorded. The tank lines' inductance (Grover's partial inductances
of every drawn piece from the feed to the pair's drains, 50 pH of loop) lies on the resonator's side of the core's pins as a coupled
pair, because signoff takes no inductor into an extracted netlist.

The drawn blocks and the core have configurations of their own (kind analog), which require DRC and
LVS and hold rows on the block alone. cap_bank, tail_dac and core are judged on netlists with the
wiring network; the pair on Magic's own extraction, so that its layout fault is simulated as drawn.
Figures from sign-off run 6 (`signoff run` on each configuration, 2026-12-24), but for the core's
supply drop and current density, which come from a later `signoff run signoff/core.toml` on the same
netlists, after the paths bench took each resistor's corner value as ngspice does (the whole
resistor's temperature coefficient, not each piece's):

| cell | row | limit | worst | at | status |
|---|---|---|---|---|---|
| pair | negative differential conductance at 2.9 mA | at least 8.3 mS | 10.57 mS | ss_hot | met |
| cap_bank | unit Q at 2.55 GHz, with the wiring resistance | at least 17 | 21.2 | ss_hot | met |
| cap_bank | step from code 0 to 1 | 62 to 103 fF | 64.9 fF | ff_cold | met |
| cap_bank | capacitance from code 0 to 15 | at least 1300 fF | 1133.8 fF | ff_cold | missed (stretch, gates nothing) |
| tail_dac | worst code step against one LSB | 0.5 to 1.5 | 0.995 | ss_hot | met |
| tail_dac | settling of the step from code 7 to 8 to 1% | at most 15 ns | 14.6 ns | ss_hot | met |
| core | Q through the tank lines at band code 0, core disabled | at least 50 | 74.1 | ff_cold | met |
| core | Q through the tank lines at band code 15, core disabled | at least 20 | 28.1 | ss_hot | met |
| core | supply drop to the farthest DAC mirror at 6.6 mA | at most 10 mV | 0.90 mV | ss_hot | met |
| core | worst current density of a recorded piece | at most 100% of the LEF's | 65.9%, the NMOS drains on tankp | ff_cold | met |

All four pass DRC (KLayout's deck and Magic's full rules) and LVS. The density figure is against the
technology LEF's average and RMS figures, which hold at a junction temperature of 90 C, at the DAC's
largest current and 1.15 V differential peak at 2.3 GHz on the tank. The pair's configuration also
carries the layout fault (each drain stripe on the other device's bus, so the cross-coupling is
lost), which its row catches.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| iref | input | 100 uA reference current, sunk by the IP |
| amp_ref | input | amplitude reference, 0.5 V; the calibrated differential peak is 2 x amp_ref |
| cal_clk | input | 50 MHz calibration clock |
| en | input | enable, active high; must be low while vdd comes up, because it is the search's only reset; low stops the oscillator and resets the search to code 1000 |
| band[3:0] | input | band code, 0 is the highest frequency; static while enabled |
| outp, outn | output | buffered differential clock, CML |
| code[3:0] | output | tail code chosen by the search |
| done | output | high once the final code has been applied and has settled |

## Corners

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.7 V | 0 C | high |
| ss_hot | slow | 1.7 V | 100 C | high |
| ff_cold | fast | 1.9 V | 0 C | low |
| ff_hot | fast | 1.9 V | 100 C | low |

Mid band is band code 8. Each whole-circuit bench feeds en, the band bits and the clock through a
source resistance with real edges, and starts the tank with a 2.5 fC charge kick as en rises (about
1 mV differential, printed by the start-up bench as kick_mv).

## Use

The project needs `signoff`, the sign-off command installed on the machine (only a run that ends
SIGNOFF PASS is signed off), Python 3 with numpy and pytest (and matplotlib for the datasheet
plots), make, a C++ compiler, ngspice with its Verilator cosimulation (vlnggen), Verilator, Icarus
Verilog, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), the OpenROAD flow scripts
under FLOW_HOME with Yosys and OpenROAD, and the SKY130 kit under PDK_ROOT.

`make` builds the SAR's cosimulation library, draws the core and its blocks (build/layout/, one
Magic run a cell), extracts them (build/merged/, Magic's extraction with its parallel fingers merged)
and adds the wiring network (build/wired/, the netlists that sign-off simulates, and the tank
lines). `make layout-png` draws doc/core_layout.png from the core's GDS.

The main job calibrates the whole circuit once at typical and mid band, printing amplitude, final
code, done time, frequency, power and the detector's threshold in the running circuit. It takes
about 1.5 minutes on one thread:

    make calibrate

The tests of the measurement, merge and wiring scripts, the known-answer test among them:

    make test

The crossings of the specification's ranges (each block's shortest bench at slow and cold, fast and
hot at low supply, and passives against transistors, and the calibration at the band ends), outside
CI, recorded in doc/crossings.rst:

    make crossings

The model bench, the logic benches and the flow run inside sign-off, and each can also be run
alone. `make logic` runs the self-checking testbench and the reset test of sar_cal in Icarus (a
few seconds), and `make flow` takes sar_cal through the stock OpenROAD flow on sky130hd and times it
at the slow and fast corners (about a minute). The model bench at one corner (about 2.5 minutes):

    signoff sim signoff/feltank.toml model --corner tt

Records too long for CI come from the model. `make model-records` runs the model bench at every
corner and the DAC's and detector's mismatch samples, and writes doc/model_records.rst (all 16 band
codes at every corner, and 1000 mismatch draws of the calibrated amplitude). `make plots` adds the
band ends and a start-up and draws the datasheet's plots into doc/. `make amplitude-table`
regenerates the logic testbench's amplitude table from the model at ss_hot.

CI (.ci/run) installs what it uses, runs `make` and `make test`, runs `signoff run` on each
configuration in signoff/ and prints signoff/pending.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the core, the analog top and the top level |
| rtl/ | the SAR search and its d_cosim wrapper |
| model/ | the Python model, its command bench, the long records and the logic table generator |
| flow/ | the OpenROAD flow configuration, constraints and script for sar_cal |
| layout/ | the Magic script that draws the core, its three blocks and the record of their current paths |
| benches/ | ngspice decks and their post scripts, the Icarus testbenches of sar_cal |
| scripts/ | measurement code, the extraction merge, the wiring network, the layout picture and the datasheet plots |
| signoff/ | the locked limits, the configurations and the pending list |
| configs/ | configurations for runs outside CI (the main job, the crossings, the raw extraction) |
| tests/ | tests of the scripts, their decks and the planted faults |
| doc/ | datasheet, design review, design notes, crossings, model records and plots |
