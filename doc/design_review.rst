Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and
the locked limits. They worked concrete cases by hand, and nothing was simulated at that stage. A
second reading of the plan, also by hand, added cases C1 to C4. Each finding below names the run
that covers it. Sign-off run 1 is `signoff run signoff/feltank.toml` of 2026-12-23, on the schematic
with the lumped resonator. Where the last column says "not built yet", nothing has been simulated
for that finding.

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
     - model bench, not built yet.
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
     - not built yet, listed as pending (core_analog_configuration).
