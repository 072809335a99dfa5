Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and
the locked limits. They worked concrete cases by hand, and nothing was simulated at that stage. A
second reading of the plan, also by hand, added cases C1 to C4. Each finding below names the run
that covers it. Sign-off run 1 is `signoff run signoff/feltank.toml` of 2026-12-23, on the schematic
with the lumped resonator. Where the last column says "not built yet", nothing has been simulated
for that finding. The rows R1 to C4 give the figures of sign-off run 1; the findings R10 to R16 and
P1 to P6 below changed several of those blocks, and the README gives the current figures (sign-off
run 3).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - At 1.7 V the tail sits at 1.15 to 1.3 V for 1.0 V differential peak, so the DAC and its
       switch get 0.3 to 0.55 V, not 0.8 V. At tail code 1000 and ss_cold the state is
       voltage-limited and the DAC leaves saturation.
     - high
     - DAC mirrors sized at 10 uA/um with L = 0.25 um (VDSAT near 0.25 V), series switches as wide
       as their mirrors.
     - calibrate bench logs vdd minus tail (trialN_headroom_v) and the base mirror's VSD minus
       VDSAT (trialN_dac_margin_v) at every trial code. Sign-off run 1: the smallest margin is
       0.11 V with 0.45 V of headroom, at ss_hot, band code 15, tail code 15.
   * - R2
     - A DC-coupled complementary pair puts the DAC in triode at the DC point at ss_cold and starts
       with a loop gain of 1.3 to 2.2.
     - high
     - PMOS gates coupled through 1 pF MIM and biased at pbias (0.25 V) through 2 kohm.
     - startup bench at ss_cold and ss_hot (t90_ns), with gm of both pairs and the tail voltage
       at the DC point (gm_n_ms, gm_p_ms, tail_v). Sign-off run 1: t90 27.6 ns at ss_cold and
       21.6 ns at ss_hot.
   * - R3
     - With the MIM corner and its edge term, code 15 at ff and code 0 at ss_hot miss the band.
     - high
     - Typical aim of code 0 above 2.72 GHz and code 15 below 2.10 GHz.
     - band bench at every corner, on the schematic core until the core is drawn. Sign-off run 1:
       code 15 at 2.215 GHz (ff_cold), code 0 at 2.679 GHz (ss_hot).
   * - R4
     - A decision read 10 ns after a code change sees a stale swing, and done is counted to 220 ns.
     - high
     - Code 1000 is the first trial from enable, each decision is read two edges after its trial,
       done rises with bit 0.
     - calibrate bench with en 1 ns after a clock edge logs the time from each code change to the
       start of the comparator evaluation that is read (trialN_decision_ns). Sign-off run 1:
       29.5 ns for every trial after the first. The logic bench with en at three phases is not
       built yet.
   * - R5
     - A follower conducts only near its gate minimum, so the detector read 10 to 30% low.
     - high
     - Weak-inversion followers and a replica fed to match their peak current density.
     - detector bench at 0.9, 1.0 and 1.1 V differential peak, row detector_threshold at every
       corner. Sign-off run 1: 2.06% at worst (ff_cold).
   * - R6
     - det and rep sit at 0.55 to 1.0 V, below an NMOS pair's threshold at ff_hot.
     - medium
     - Low-threshold input pair (nfet_01v8_lvt).
     - comparator bench at input common mode 0.55 and 1.0 V, every corner. Sign-off run 1:
       3.36 ns at worst (0.55 V, ss_cold), no wrong decision.
   * - R7
     - At ss_hot band 15 the need is 4.3 to 4.9 mA, above a 4.15 mA DAC.
     - medium
     - Band-steered base: 1.4 mA plus 0.09 mA a band step plus 0.16 mA a tail step.
     - row function_band_15. Sign-off run 1: 0.911 V at tail code 15.
   * - R8
     - The model and the transistors picking neighbouring codes costs 7 to 10% of the 10% limit.
     - medium
     - Tail step kept near 7% at mid band, and the model prints both codes.
     - model bench, row model_agreement at every corner. Sign-off run 4: the codes agree at tt
       (4 and 4), differ by 1 at ss_hot and ff_cold and by 2 at ss_cold, and differ by 7 at ff_hot
       (3 against 10), where the running pair loads the tank below the model's Rp. Both searches
       end near the detector's threshold, so the calibrated amplitudes agree within 2.9%.
   * - R9
     - At tail code 1000 and ss_cold pushing follows the triode DAC.
     - medium
     - Pushing judged at mid band with the calibrated code, supply stepped 50 mV after done.
     - calibrate deck, run as the pushing bench (mhz_per_v), on the schematic core until the core
       is drawn. Sign-off run 1: 13.3 MHz/V at worst (ss_hot).
   * - C1
     - With the band bus reaching the DAC reversed, mid band still calibrates, but at ss_hot band 15
       the largest tail current falls to 3.8 mA and the swing ends near 0.78 V.
     - high
     - Rows of our own at band 15 in ss_hot and band 0 in ff_cold. The existing rows run at mid
       band (band code 8 in the calibrate deck).
     - rows function_band_15 and function_band_0. Sign-off run 1: 0.911 V at tail code 15 and
       0.983 V at tail code 1. No run with the band bus reversed has been made.
   * - C2
     - Off bank nodes pulled to vdd reach 2.3 V against a grounded gate at 1.9 V supply.
     - high
     - Off nodes pulled through weak PMOS to 0.65 vdd from a shared kit-resistor divider.
     - rows bank_stress (mid band, every corner) and bank_stress_band_0 (ff_cold), on the off
       nodes of bit 0 after calibration. Sign-off run 1: 1.55 V at worst.
   * - C3
     - No row looks at outp and outn, so a dead buffer passes.
     - medium
     - Row of our own on the differential output swing after done, every corner, at least 0.44 V,
       where the next stage steers 99% of its current.
     - row output_swing, into a copy of the buffer's input pair and 30 fF a side. Sign-off run 1:
       0.474 V differential peak at worst (ff_cold).
   * - C4
     - The drawn core is judged only in a configuration that checks no layout.
     - medium
     - A configuration of kind analog for the core once it is drawn.
     - signoff/pair.toml, signoff/tail_dac.toml and signoff/cap_bank.toml, each of kind analog with
       DRC, LVS and one row on the block; every feltank bench simulates the extracted core. Sign-off
       run 3: all three pass.

Review of the first circuit
---------------------------

The first circuit (schematic core, lumped resonator) was read as a designer would, netlists and
benches in full, with its waveforms taken from single runs at the failing corners. Its findings
R10 to R16 are below. Sign-off run 3 is `signoff run signoff/feltank.toml` in `.ci/run` on a clean
clone, 2026-12-23, with the drawn core extracted. Sign-off run 4 is the same command on the design
with the model, the logic benches, the flow, the wider detector replicas and 36 uA a band step,
also on 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R10
     - Bank off nodes reached 2.14 V (ff_cold, band 0, first trial) and 2.09 V (ss_cold, mid
       band), above 1.95 V for up to 76 ns, because their only DC path was a PMOS pull-up of
       hundreds of kohm to a fixed divider, so they followed the tank's common-mode step at
       enable. bank_stress read bit 0 only, after done.
     - high
     - The divider and pull-ups went. A long NMOS across each MIM, cut when its unit is on, holds
       an off node at the tank's DC level, so a common-mode step moves the node by the MIM's share
       at once and by the rest over a few hundred ns, and the node never rises above the tank's own
       peak.
     - rows bank_stress (every corner) and bank_stress_band_0 (ff_cold), now the highest of all
       eight switch nodes from enable to the end of the run. Sign-off run 3: 1.080 V at worst (ff_cold, mid band) and 1.035 V at ff_cold band 0.
   * - R11
     - The detector read how far each node dips, not the differential peak. On the lopsided
       running swing (ff_hot band 0: dip 0.498 V, rise 0.421 V) the search tripped near 0.92 V,
       7.6% low, while the sinusoid bench gave 1.8%.
     - high
     - Two-sided detector: NMOS followers for the tops beside the PMOS followers for the dips,
       each half with its replica, summed by poly resistors into det and rep. Reviewed before it
       was built (findings P3, P4 and P6 below).
     - row detector_running at every corner, the differential peak at which det - rep crosses
       zero over the search's trials, against 1.0 V; row detector_threshold_lopsided on a swing
       that dips 0.08 V further than it rises. Sign-off run 3: 1.97% at worst in the running circuit (ss_hot), 2.39% on the lopsided bench (ff_cold).
   * - R12
     - At ss_hot band 15 every trial kept its bit and the search ended on code 15 at 0.911 V, with
       VSD - VDSAT of 0.11 V.
     - medium
     - Band steering became proportional: the band code scales the DAC's reference (480 uA plus
       36 uA a band step), so every band gets about the same range of tail codes. Gate-switched
       unit segments and one enable switch at the output give the mirrors their headroom.
     - rows dac_range_band_15 (final code at most 14) and dac_headroom_band_15 (VSD - VDSAT at
       least 0.1 V) at ss_hot band 15. Sign-off run 4: code 11 with 0.173 V over VDSAT. At the
       fast, hot, 1.7 V crossing band 15 ends on code 13 with 36 uA a band step (doc/crossings.rst).
   * - R13
     - Every calibrated amplitude lay between 0.880 and 1.003 V, because the search ends on the
       largest code below 1.0 V.
     - medium
     - A half-step segment is added with the final code, so the result lies within half a step of
       1.0 V.
     - rows amplitude (every corner, 4 samples), amplitude_band_15 (ss_hot) and amplitude_band_0
       (ff_cold) with mismatch. Sign-off run 3: every calibrated amplitude, nominal and with mismatch, lies between 0.963 and 1.033 V.
   * - R14
     - The clock output delivered 0.48 V at ff_hot, where the next stage needs 0.57 V for 99%
       steering.
     - medium
     - Buffer tail raised from 12 to 17 times the bias (about 0.4 mA more).
     - row output_swing_next_stage (at least 0.6 V, every corner) beside the locked output_swing,
       and row buffer_next_stage_steering on the buffer bench. Sign-off run 3: 0.676 V at worst (ff_cold); 99.89% steered at worst (ff_hot).
   * - R15
     - The .ic pinned the disabled tank at 0 V while its operating point is 0.15 to 0.32 V, so the
       start was an 11 mV ring, not 1 mV; en and band came from ideal sources.
     - medium
     - The start-up, band and calibrate benches start from the real disabled operating point with
       a 2.5 fC charge kick as en rises (about 1 mV, printed as kick_mv), and feed en and the band
       bits through 1 kohm with real edges.
     - row startup at ss_cold and ss_hot. Sign-off run 3: 13.7 ns at ss_cold and 11.6 ns at ss_hot, from a kick of 1.05 mV.
   * - R16
     - done rose on the edge that applied the final code.
     - low
     - done rises one clock later, about 220 ns after en.
     - row done_time (every corner, 4 samples); the sar bench checks that done follows the half
       step by one clock (half_to_done_ns). Sign-off run 3: 219.8 ns at worst.

Also from that reading: pbias jumped from 0.26 to 0.76 V at enable at ss_cold and left the DAC in
triode for about 20 ns. pbias now comes from 100 uA into 2.7 kohm with 1.8 pF, and peaks at 0.60 V,
with the DAC back in saturation 13 ns after enable (a start-up probe deck at ss_cold, run once).
The sizing comments that the simulations contradicted were corrected (bank unit Q, the off-node
path, the gate coupling, the band aim), and a band code outside 0 to 15 now stops the calibrate
bench with an error (checked on a copy of a run's data with the band read back as 16).

Review of the changed blocks
----------------------------

The changed plan for the detector, the centring, the DAC and the bank's off nodes was given to one
reviewer with only the specification and that plan. The reviewer worked the cases by hand and with
small device decks on the kit's models, and reported six faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - Gate charge of a segment switched on lands on the DAC's bias line. With the reference off
       while disabled, start-up fails above about 1 pF of decoupling; with it on, a trial at ss_cold
       read 6 to 8% low with 30 to 100 pF.
     - high
     - The reference runs while disabled, the line keeps 0.8 pF, the base and code 1000 gates sit
       on it while disabled and one switch cuts the current, and the reference is four times a
       segment's density (480 uA). Building it showed the slow part was bit 3's nfet pass device
       near 0.8 V, now low-threshold.
     - tail_dac configuration, row settling (step from code 7 to 8 within 1% in 15 ns); row
       startup. Sign-off run 3: 14.45 ns at ss_hot; start-up as in R15.
   * - P2
     - With pbias fixed, the pair's VSG is 0.17 V higher at ss_cold, so the DAC keeps only 0.05 to
       0.09 V over VDSAT at ss_cold band 15 (by hand).
     - medium
     - None needed: ss_cold has the higher tank Q, and in simulation band 15 there needs about
       code 5, with 0.2 V over VDSAT.
     - trialN_dac_margin_v and final_dac_margin_v of the calibrate bench at every corner.
   * - P3
     - ref1 from a long-channel PMOS at 10 uA would sit at 1.72 V on a 1.7 V supply, and with an
       8/0.15 device det and rep fall to 0.47 V at ff_hot, below the comparator's verified range.
     - medium
     - ref0 and ref1 from 80/0.5 followers, which keep 0.2 V of headroom at ss_cold; det and rep
       stay at or above 0.58 V.
     - detector bench at every corner (det and rep levels); comparator bench at 0.55 and 1.0 V.
   * - P4
     - The summing resistors carry 1 to 2 uA from one half to the other, 11 to 20% of a 10 uA hold
       current, moving the trip by -1.7 to -2.5%; mismatch gives a sigma near 1.4%, so a 3% row
       with samples would fail by chance.
     - medium
     - A resistor between the two replicas makes each replica lose the same share of its current
       as its followers. The running-circuit row is held on nominal runs, and the spread has a
       mismatch bench of its own.
     - rows detector_running, detector_threshold, detector_threshold_lopsided; row
       detector_mismatch (sigma of the trip at most 1%, 30 samples at tt). Sign-off run 3: 1.97%,
       1.60% and 2.39% at worst; detector_mismatch 1.345% against 1%. With replicas four times the
       followers' width, sign-off run 4: 2.63%, 1.42% and 2.18% at worst; detector_mismatch 0.770%.
   * - P5
     - Counted from the synchroniser, done would come at 240 ns, not 220 ns.
     - medium
     - None needed: code 1000 is the first trial from enable, so its settling cycle overlaps the
       synchroniser, and the simulation gives 219.7 ns.
     - row done_time; the sar bench (done_ns).
   * - P6
     - The plan's residual for the lopsided swing was off by a factor of 2: (1 - g)/(1 + g) x
       (dip - rise), 0.86% at ff_hot band 0.
     - low
     - Corrected. The two halves measured within 9% of the same gain, so no weighting was added.
     - row detector_threshold_lopsided.


Review of the built specification
---------------------------------

With every row met, the landed design was read at a design review: the netlists with waveforms from
probe decks at the corners that matter, the drawn blocks with their GDS and extraction, the model,
logic and flow, and the README as a new user would. It found that the drawn blocks were extracted
for capacitance alone and drawn apart, with no wiring resistance or line inductance in any run.
Sign-off run 6 is `signoff run` on each configuration in signoff/, on the design with the drawn core
of this section, 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R17
     - Each bank slice reached its MIM through one via1 and one via2 cut (7.9 ohm a side), which took
       unit_q from 29.95 / 18.99 / 51.3 to 15.3 / 11.35 / 20.9 (tt / ss_hot / ff_cold), and the switch
       stripes carried li for half their length.
     - high
     - The bank redrawn from the kit's generators: one MIM a side for each bit, each bottom plate on
       metal3 straight over its switch's stripes with via arrays at both levels, metal over whole
       fingers, a 63 um bit 0 switch. Every drawn piece of a tank or supply path is recorded as it is
       drawn, and scripts/wiring.py turns the record into resistors in the extracted netlist, scaled
       at each corner by the kit's own parameters.
     - row unit_q on signoff/cap_bank.toml, whose netlist carries the wiring resistance. Sign-off
       run 6: 34.5 / 21.2 / 58.4 at tt / ss_hot / ff_cold, with lsb_step 64.9 fF at its lowest (ff_cold).
   * - R18
     - The bank was 40 x 226 um, fed at one end on 3 um lines with the fixed MIM at the far end; with
       the lines as a ladder the calibration at ss_hot band 15 ended on code 15 at 0.751 V.
     - high
     - One drawn core: the bank at the resonator's ports, fed from its middle where the fixed MIMs
       sit, with the tank lines as metal4 and metal5 planes over its MIM columns, the pair below it
       and the DAC below that. The lines' resistance is in the core's netlist and their inductance (Grover's formulas
       on the drawn pieces) in a coupled pair on the resonator's side of the core's pins.
     - rows function_band_15, dac_range_band_15 and dac_headroom_band_15 at ss_hot, coverage at every
       corner, bank_q_code0 and bank_q_code15 on signoff/core.toml. Sign-off run 6: band 15 at ss_hot ends on tail code 11 at 0.965 V (0.954 V at worst with mismatch); code 0 at 2.6424 GHz at ss_hot and code 15 at 2.1750 GHz at ff_cold; the core's Q through the lines 74.1 at code 0 (ff_cold) and 28.1 at code 15 (ss_hot) at worst.
   * - R19
     - The DAC's supply reached its mirror trunk through one 0.4 x 49.6 um metal2 strap and two via2
       cuts: 105 mV at 6.0 mA, 15 mA/um against 2.8 mA/um.
     - high
     - The DAC redrawn with a metal4 sheet 52 um wide from its vdd pin and via arrays to every row
       bus; the core's vdd pin is the DAC's own.
     - rows supply_drop (at most 10 mV, to the farthest mirror) and current_density (every recorded
       piece against the technology LEF) on signoff/core.toml; row dac_headroom_band_15. Sign-off
       run 6: VSD - VDSAT 0.164 V at ss_hot band 15. A later run of signoff/core.toml on the same netlist: 0.90 mV at 6.6 mA (ss_hot), worst density 65.9% of the LEF's figure (the pair's NMOS drains on tankp, ff_cold).
   * - R20
     - The model's agreement row compares two searches that end at one threshold, and the model is
       50% high at the transistors' final code at ff_hot.
     - high
     - not built yet
     - not built yet
   * - R21
     - The comparator fault moves no model figure.
     - medium
     - not built yet (the fault is aimed at function_typical, the shortest bench whose row it fails)
     - not built yet
   * - R22
     - Phase noise is taken at the model's bias, and Rp and f0 come from different resonances.
     - medium
     - not built yet
     - not built yet
   * - R23
     - The long records' yield is 100% by construction.
     - medium
     - not built yet
     - not built yet
   * - R24
     - The power row includes the bench's next-stage copy on the IP's supply.
     - medium
     - not built yet
     - not built yet
   * - R25
     - With en low the IP draws about 1 mA, most of it the DAC's reference.
     - medium
     - not built yet
     - not built yet
   * - R26
     - No assembled core, no wiring to the resonator, no transformer requirements, no area, LEF or
       Verilog model.
     - medium
     - The assembled core, its area and floorplan are built (R17 to R19); the abstract, the
       transformer's requirements and the Verilog model are not built yet.
     - signoff/core.toml (DRC, LVS, rows); the rest not built yet
   * - R27
     - Bad inputs are refused only after the whole run.
     - low
     - not built yet
     - not built yet
   * - R28
     - The result's bound leaves out the detector's error, and detector_running has no row at the
       band ends.
     - low
     - not built yet
     - not built yet
   * - R29
     - Sizing comments that the simulations contradict.
     - low
     - not built yet for the blocks that this work left unchanged; the redrawn blocks' comments state
       what their runs showed
     - not built yet
   * - R30
     - The Icarus reset test cannot see internal unknowns.
     - low
     - not built yet
     - not built yet
   * - R31
     - The datasheet lacks a vendor's sections.
     - low
     - not built yet
     - not built yet
   * - N1
     - No document said en must be low while vdd rises; the power row, with the next stage on vdd
       at mid band, read as the IP's worst case.
     - low
     - Pin tables, Operation and power row say both.
     - documents only

Review of the drawn core's plan
-------------------------------

The plan for the drawn core and its wiring network was given to one reviewer with only the
specification, the requirements and the plan, before the core was assembled. The reviewer worked the
cases by hand and with small decks on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The kit's process sections all load typical resistors, so a corner that names no res and cap
       would simulate ss_hot with typical vias (via1 11.85 against 4.5 ohm at the high corner), and a
       bit 3 unit Q of 19.9 would be 13.1.
     - high
     - None needed: every corner of the project names res and cap (high at ss, low at ff), and the
       network's resistors scale with the kit's parameters of that corner.
     - rows unit_q (cap_bank), bank_q_code0 and bank_q_code15 (core) at ss_hot with res and cap high.
   * - D2
     - The lines lumped ahead of the core read code 15 25 to 56 MHz low against a ladder of the
       bank's rows, enough to pass the binding 2.25 GHz edge on a bench while the circuit misses it.
     - high
     - The band bench bounds both ends: code 0 with the whole line, code 15 with only the feed.
     - band bench, rows coverage_low and coverage_high. Sign-off run 6: 2.6424 GHz at ss_hot for code 0 and 2.1750 GHz at ff_cold for code 15, both stretch edges met.
   * - D3
     - One resistor a path gives a shared trunk's mean drop: 1.55 times less than the far source's
       on a DAC trunk fed from one end.
     - medium
     - The supply drop row takes the whole current through every piece to the farthest mirror, and
       half of each stripe's length.
     - row supply_drop.
   * - D4
     - The density row took 1.0 V at 2.3 GHz, while the specification allows 1.15 V, and the LEF's
       figures hold at 90 C against a 100 C corner.
     - medium
     - The row drives 1.15 V differential peak at 2.3 GHz; the 90 C basis is stated beside the
       figure in the README.
     - row current_density.
   * - D5
     - One centre distance for lines whose spacing changes along their length.
     - medium
     - The lines' inductance sums Grover's filament terms over every pair of drawn pieces, each at
       its own centre distance.
     - tests/test_wiring.py (two halves of a bar equal the bar, spacing raises the loop).
   * - D6
     - The combined library's MIM is a bare capacitor, so its plate and contacts were counted
       nowhere.
     - low
     - Each bank MIM's bottom plate and top contacts are recorded on its path.
     - row unit_q.
   * - D7
     - li on a recorded path would count as nothing.
     - low
     - li has its sheet resistance in the network, and the density bench refuses a layer that the
       LEF gives no limit for.
     - tests/test_wiring.py; paths bench.
