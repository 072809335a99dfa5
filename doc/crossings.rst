Crossings
=========

The five sign-off corners do not cross every pair of the specification's ranges. We ran each block's
shortest bench once at the crossings below, with the drawn core, its wiring resistance and its tank
lines, and the whole-circuit calibration at the two band ends. The run was `make crossings`
(`signoff run configs/crossings.toml`) on the design of sign-off run 6, 2026-12-24, and it ended
SIGNOFF PASS with every row met, in about 3 minutes on 8 cores. One more calibration, at band code 15 at
the fast, hot, low-supply crossing, was run by hand with
`signoff sim configs/crossings.toml calibrate --corner ff_1v7_100c --at band_code=15`.

Corners
-------

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ss_1v7_0c (slow and cold at low supply)
     - ss
     - 1.7 V
     - 0 C
     - high
   * - ff_1v7_100c (fast and hot at low supply)
     - ff
     - 1.7 V
     - 100 C
     - low
   * - ss_passives_low (slow devices, low passives)
     - ss
     - 1.7 V
     - 100 C
     - low
   * - ff_passives_high (fast devices, high passives)
     - ff
     - 1.9 V
     - 0 C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ss_1v7_0c
     - ff_1v7_100c
     - ss_passives_low
     - ff_passives_high
   * - calibrated amplitude, mid band (0.85 to 1.15 V)
     - 0.995 V
     - 0.976 V
     - 0.989 V
     - 0.995 V
   * - final tail code, mid band
     - 4
     - 12
     - 8
     - 3
   * - done after enable (at most 250 ns)
     - 219.7 ns
     - 219.6 ns
     - 219.7 ns
     - 219.6 ns
   * - detector in the running circuit (at most 3%)
     - 0.24%
     - 1.90%
     - 1.83%
     - 0.04%
   * - bank switch node peak (at most 1.95 V)
     - 1.06 V
     - 0.98 V
     - 1.02 V
     - 1.07 V
   * - clock output swing (at least 0.6 V)
     - 0.813 V
     - 0.647 V
     - 0.646 V
     - 0.860 V
   * - frequency at band code 15, feed only (at most 2.25 GHz)
     - 1.975 GHz
     - 2.176 GHz
     - 2.176 GHz
     - 1.971 GHz
   * - frequency at band code 0, whole line (at least 2.55 GHz)
     - 2.654 GHz
     - 2.850 GHz
     - 2.831 GHz
     - 2.663 GHz
   * - start-up to 90%, mid band, code 1000 (at most 30 ns)
     - 13.9 ns
     - 7.4 ns
     - 7.9 ns
     - 7.2 ns
   * - detector on sinusoids (at most 3%)
     - 0.87%
     - 0.69%
     - 0.74%
     - 1.21%
   * - detector on a lopsided swing (at most 3%)
     - 1.32%
     - 0.13%
     - 0.36%
     - 2.21%
   * - comparator, 2 mV at 0.55 V common mode (at most 8 ns)
     - 2.88 ns
     - 1.21 ns
     - 1.90 ns
     - 1.34 ns
   * - comparator, 2 mV at 1.0 V common mode (at most 8 ns)
     - 1.26 ns
     - 0.92 ns
     - 1.23 ns
     - 0.70 ns
   * - comparator wrong decisions (none)
     - 0
     - 0
     - 0
     - 0
   * - search errors of the cosimulated SAR (none)
     - 0
     - 0
     - 0
     - 0
   * - next-stage current steered by the buffer (at least 99%)
     - 100.0%
     - 99.93%
     - 99.98%
     - 100.0%

At the band ends the calibration gave 0.965 V on tail code 11 at ss_hot band code 15 (VSD - VDSAT
of 0.164 V) and 0.996 V on tail code 2 at ff_cold band code 0. The hand run at ff_1v7_100c band code
15 ended on tail code 13 at 0.989 V, with VSD - VDSAT of 0.282 V and 16.3 mW.

What we found
-------------

- Every block works at every crossing, and every row is met.
- The fast, hot, low-supply crossing still needs the most tail current: mid band ends on code 12,
  and band code 15 on code 13, which leaves two codes above it. Before the core was drawn, with
  32 uA a band step in the DAC's reference, band 15 there ended on code 15, and with 36 uA a band
  step on code 13, as it does on the drawn core.
