Crossings
=========

The five sign-off corners do not cross every pair of the specification's ranges. We ran each block's
shortest bench once at the crossings below, with the drawn core extracted, and the whole-circuit
calibration at the two band ends. The run was `make crossings` (`signoff run configs/crossings.toml`)
on commit 1a5aa2b, 2026-12-23, and it ended SIGNOFF PASS with every row met. One more calibration,
at band code 15 at the fast, hot, low-supply crossing, was run by hand with
`signoff sim configs/crossings.toml calibrate --corner ff_1v7_100c --at band_code=15`.

The comparator was changed after this run (input pair from 8/0.5 to 20/1 and latch NMOS from 1/0.15
to 3/0.5, for offset), so the comparator rows below are those of the earlier cell.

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
     - 1.008 V
     - 0.996 V
     - 1.000 V
     - 1.013 V
   * - final tail code, mid band
     - 5
     - 14
     - 9
     - 4
   * - done after enable (at most 250 ns)
     - 219.7 ns
     - 219.6 ns
     - 219.7 ns
     - 219.6 ns
   * - detector in the running circuit (at most 3%)
     - 0.52%
     - 1.09%
     - 1.44%
     - 1.09%
   * - bank switch node peak (at most 1.95 V)
     - 1.04 V
     - 0.99 V
     - 1.01 V
     - 1.06 V
   * - clock output swing (at least 0.6 V)
     - 0.814 V
     - 0.648 V
     - 0.645 V
     - 0.862 V
   * - frequency at band code 15 (at most 2.25 GHz)
     - 1.956 GHz
     - 2.183 GHz
     - 2.183 GHz
     - 1.953 GHz
   * - frequency at band code 0 (at least 2.55 GHz)
     - 2.642 GHz
     - 2.873 GHz
     - 2.854 GHz
     - 2.651 GHz
   * - start-up to 90%, mid band, code 1000 (at most 30 ns)
     - 13.7 ns
     - 7.9 ns
     - 8.1 ns
     - 7.1 ns
   * - detector on sinusoids (at most 3%)
     - 0.64%
     - 1.27%
     - 1.32%
     - 1.12%
   * - detector on a lopsided swing (at most 3%)
     - 0.98%
     - 0.55%
     - 1.00%
     - 1.97%
   * - comparator, 2 mV at 0.55 V common mode (at most 8 ns)
     - 3.36 ns
     - 0.89 ns
     - 1.64 ns
     - 1.25 ns
   * - comparator, 2 mV at 1.0 V common mode (at most 8 ns)
     - 0.63 ns
     - 0.44 ns
     - 0.63 ns
     - 0.35 ns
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

At the band ends the calibration gave 0.985 V on tail code 13 at ss_hot band code 15 (VSD - VDSAT
of 0.171 V) and 1.023 V on tail code 3 at ff_cold band code 0.

What we found
-------------

- Every block works at every crossing, and every row is met.
- The fast, hot, low-supply crossing needs the most tail current: mid band ends on code 14, and
  band code 15 ends on code 15, the top of the range, at 0.999 V (within the limits) with VSD -
  VDSAT of 0.287 V and 16.0 mW. Band 15 keeps no spare code there, where ss_hot band 15 keeps two.
  The DAC's reference now grows by 36 uA a band step instead of 32 uA. With that change (and the
  detector as it stood before its replicas were widened) we ran `signoff sim ... calibrate --corner
  ff_1v7_100c,ss_hot --at band_code=15` on 2026-12-23, on a copy of configs/crossings.toml that read
  the changed cells from a scratch folder. Band code 15 ended on tail
  code 13 at 0.990 V (VSD - VDSAT 0.287 V, 16.0 mW) at the crossing, and on code 11 at 0.968 V at
  ss_hot.
