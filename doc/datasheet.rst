feltank datasheet
=================

feltank is a 2.4 GHz digitally tuned LC oscillator for SKY130 with an amplitude calibration. Its
resonator is a series-connected two-port transformer, two 0.53 nH windings of Q 6 at k = 0.9 (2.014
nH in series). A 4-bit switched MIM bank tunes it from about 2.63 to 2.17 GHz, a complementary
nfet_01v8/pfet_01v8 cross-coupled pair sustains it, and a binary-weighted PMOS tail DAC sets its
current. After enable, a successive-approximation search sets the tail code so that the
differential peak amplitude meets twice amp_ref (1.0 V), and a CML buffer drives the clock into its
next stage.

.. code-block:: text

     iref  amp_ref           cal_clk  en
       |      |                 |      |
    +------+  |   comp     +-----------------+
    | bias |  |  +-------<-|     sar_cal     |--> done
    +------+  |  |         +-----------------+
       |   +--------------+ comparator     | code[3:0], half step
       |   | peak_detector|                v
       |   +--------------+          +----------+
       |          ^                  | tail_dac |
       |   tankp  |  tankn           +----------+
       |   +------+------+                | tail
       |   |  resonator  |-----------+----------+
       |   +-------------+           |   pair   |
       |          |                  +----------+
       |          |                  | cap_bank | <-- band[3:0]
       |          |                  +----------+
       |   +------------+
       +-->| cml_buffer |--> outp, outn
           +------------+

Changes from the published design
---------------------------------

feltank starts from the 10 GHz series-connected two-port VCO of "Analysis of Multi-Port Transformer
in VCO Resonator Design" (Kwok and Long, Section II.B and Table III). We changed three things:

- The frequency drops to 2.4 GHz, since the 1.8 V devices of SKY130 carry too much capacitance for
  a 10 GHz tank with useful tuning range.
- The coupling is 0.9, not near 1. The series inductance is then L1 + L2 + 2M = 2(1 + k)L, and the
  Q of the series pair is 1.9 times that of one winding, while the leakage inductance stays in the
  tank.
- Tuning is a switched MIM bank (cap_mim_m3_1 units with NMOS switches) instead of a varactor, so
  the band code selects the frequency and the tank's capacitance does not move with its swing.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - iref
     - input
     - 100 uA reference current, sunk by the IP
   * - amp_ref
     - input
     - amplitude reference, 0.5 V; the calibrated differential peak is 2 x amp_ref
   * - cal_clk
     - input
     - 50 MHz calibration clock, from a 50 ohm source
   * - en
     - input
     - enable, active high; must be low while vdd comes up, because it is the search's only reset;
       low stops the oscillator and resets the search to code 1000
   * - band[3:0]
     - input
     - band code, 0 is the highest frequency; static while enabled
   * - outp, outn
     - output
     - buffered differential clock (CML) into the next stage's input pair
   * - code[3:0]
     - output
     - tail code chosen by the search
   * - done
     - output
     - high once the final code and half step have been applied and have settled

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.7 V
     - 0 C
     - high
   * - ss_hot
     - slow
     - 1.7 V
     - 100 C
     - high
   * - ff_cold
     - fast
     - 1.9 V
     - 0 C
     - low
   * - ff_hot
     - fast
     - 1.9 V
     - 100 C
     - low

The crossings of these ranges that the five corners leave out (slow and cold at low supply, fast and
hot at low supply, passives against devices) were run once and are recorded in doc/crossings.rst.

Characteristics
---------------

Every figure is from sign-off run 6 (`signoff run signoff/feltank.toml`, 2026-12-24, on the design
as committed with this datasheet). Min and max are over the five corners, and typ is tt, except
where a row names its corners. "extracted core" means the whole circuit with the drawn core's
extracted netlist, its wiring resistance and its tank lines' inductance, and the other blocks as
schematics. The model's figures take their parameters from block simulations at the same corner.
The two band-end rows bound the tank lines, whose inductance is lumped ahead of the core: with the
whole line ahead, code 0 reads low, and with only the feed, code 15 reads high.

.. list-table::
   :header-rows: 1

   * - characteristic
     - min
     - typ
     - max
     - unit
     - source
     - limit
   * - frequency at band code 0, with the whole tank line ahead of the core
     - 2.642
     - 2.747
     - 2.853
     - GHz
     - extracted core
     - at least 2.55 (stretch 2.6)
   * - frequency at band code 15, with only the feed ahead of the core
     - 1.967
     - 2.070
     - 2.175
     - GHz
     - extracted core
     - at most 2.25 (stretch 2.2)
   * - frequency at mid band, calibrated
     - 2.185
     - 2.297
     - 2.413
     - GHz
     - extracted core
     - 
   * - start-up to 90%, mid band, code 1000, 1 mV kick (ss_cold and ss_hot only)
     - 11.6
     - 
     - 13.9
     - ns
     - extracted core
     - at most 30 at ss_cold and ss_hot
   * - calibrated differential peak, nominal devices
     - 0.980
     - 1.004
     - 1.004
     - V
     - extracted core
     - 0.85 to 1.15
   * - calibrated differential peak, with mismatch
     - 0.955
     - 
     - 1.035
     - V
     - extracted core
     - 0.85 to 1.15
   * - calibrated tail code at mid band
     - 1
     - 4
     - 11
     - 
     - extracted core
     - 
   * - done after enable
     - 219.6
     - 219.7
     - 219.8
     - ns
     - extracted core
     - at most 250
   * - total power after calibration at mid band, with the next stage's input pair on the same
       supply
     - 10.2
     - 11.9
     - 16.0
     - mW
     - extracted core
     - at most 16 at tt
   * - clock output differential peak into the next stage
     - 0.675
     - 0.757
     - 0.819
     - V
     - extracted core
     - at least 0.44
   * - supply pushing at mid band
     - 8.3
     - 9.6
     - 11.7
     - MHz/V
     - extracted core
     - at most 40
   * - phase noise at 1 MHz, Leeson estimate
     - -124.2
     - -123.3
     - -121.5
     - dBc/Hz
     - model
     - at most -110 (stretch -116 at tt)
   * - figure of merit at 1 MHz
     - 177.1
     - 179.7
     - 180.9
     - dB
     - model
     - 
   * - tank Q at mid band (resonator, tank lines and the disabled core)
     - 7.1
     - 9.3
     - 10.9
     - 
     - model (.ac)
     - 
   * - noise factor at the calibrated bias
     - 7.5
     - 8.2
     - 8.7
     - dB
     - model (.noise)
     - 
   * - model against transistors, calibrated amplitude
     - 0.5
     - 0.8
     - 3.4
     - %
     - model and extracted core
     - at most 10
   * - detector and comparator trip sigma
     - 
     - 0.77
     - 
     - %
     - schematic, 30 samples at tt
     - at most 1

The typical nominal amplitude is 1.004 V on tail code 4 with the half step. Power is judged at tt;
at ff_hot, at mid band, where the search ends on code 10 and the detector's replicas draw most, it
reaches 16.0 mW. Every figure in the table of doc/model_records.rst (all 16 band codes at every
corner, and 1000 mismatch draws) comes from the model.

Drawn core
----------

.. image:: core_layout.png

The core (pair, tail DAC and bank) is one cell of 99.5 x 280.0 um, drawn by layout/draw_core.tcl from
the kit's own Magic device generators. The bank sits at the resonator's ports, with the tank lines as
metal4 and metal5 planes over its MIM columns, fed from its middle where the fixed MIMs sit; the pair
lies below it and the tail DAC at the bottom, so the tail line is a short metal4 strap on the axis.
tankp and tankn lie on the planes at the feed, vdd is the DAC's metal4 sheet at the bottom edge, vss
metal4 on both sides at the pair, and the control pins metal2 on the left edge. The transformer is not drawn;
it connects at tankp and tankn. The detector, comparator, buffer, bias block and the logic are not
part of the core.

Figures from sign-off run 6 on the core's own configuration (signoff/core.toml, tt, ss_hot and
ff_cold), whose netlist carries the wiring resistance; the supply drop and the current density come
from a later run of that configuration on the same netlist, after the paths bench took each
resistor's corner value as ngspice does:

.. list-table::
   :header-rows: 1

   * - characteristic
     - worst
     - at
     - limit
   * - Q through the tank lines at band code 0, core disabled, 2.55 GHz
     - 74.1
     - ff_cold
     - at least 50
   * - Q through the tank lines at band code 15, core disabled, 2.55 GHz
     - 28.1
     - ss_hot
     - at least 20
   * - supply drop to the farthest DAC mirror at 6.6 mA
     - 0.90 mV
     - ss_hot
     - at most 10 mV
   * - worst current density of a recorded piece, against the technology LEF's figures at 90 C
     - 65.9% (the pair's NMOS drains on tankp)
     - ff_cold
     - at most 100%
   * - bank unit Q at 2.55 GHz, with the wiring resistance (signoff/cap_bank.toml)
     - 21.2
     - ss_hot
     - at least 17
   * - tank lines' loop inductance, feed to the pair's drains (Grover's partial inductances)
     - 50 pH
     - 
     - 

Calibration logic
-----------------

sar_cal is synthesised and placed and routed by the kit's stock OpenROAD flow on sky130hd (flow/run.py)
on a 60 x 60 um die. In sign-off run 6 it routes with no violation, and with a 5% derate its worst
slacks are 0.559 ns setup and 0.687 ns hold at the slow Liberty corner (ss, 1.60 V, 100 C) and 1.280
ns setup and 0.211 ns hold at the fast one (ff, 1.95 V, -40 C). comp is taken as valid 8.5 ns after
the falling clock edge, and code, half and done are given 15 ns to the DAC. The self-checking
testbench (every target code, en at three clock phases, en dropped mid-search and a stopped clock)
and the Icarus reset test find no failure.

What is an estimate, and what is outside the drawn core
-------------------------------------------------------

- Phase noise is a Leeson estimate, L(df) = 10 log10[(2 F k T / Psig)(1 + (f0 / (2 Q df))^2)],
  since ngspice's devices are silent in transient and it has no periodic noise analysis. Q is the
  tank's (resonator and bank) from .ac, Psig = A^2 / (2 Rp) at the model's calibrated amplitude, and
  F is the noise current density across the tank in .noise of the enabled oscillator at its DC point
  with the calibrated tail code, over that of the tank's own loss. The DC point overstates the pair's
  noise, which in the running circuit is cyclostationary, and the tail's noise folded up by the
  switching pair is not counted.
- The resonator is a lumped model (two windings with their loss, temperature coefficients and k =
  0.9) outside the drawn core. Only the pair, the tail DAC and the bank are drawn and extracted, as
  one core. The bias block, detector, comparator, buffer and the calibration logic are simulated
  from their schematics, and sar_cal is cosimulated from its RTL.
- Magic extracts capacitance only. The resistance of the core's tank paths and supply trunks comes
  from the drawn geometry (squares and cuts at the kit's sheet and cut resistance, at each corner),
  one resistor a path, and the tank lines' inductance is a coupled pair of inductors ahead of the
  core's pins. Paths that the layout script does not record (gate lines, the control wiring) carry
  no resistance.
- The model's calibrated code is not a prediction of the transistors' code. Its Rp is the tank's own,
  and the running pair loads the tank further (most at ff_hot), so the model can pick a lower code.
  Both searches end near the detector's threshold, and the calibrated amplitudes agree.

Plots
-----

The plots are drawn by scripts/plot_datasheet.py from sign-off run 6 (`make plots` draws them
from a run of its own).

.. image:: tuning.png

Tuning curve at ss_hot, tt and ff_cold: the model's small-signal resonance at each band code with the
whole tank line (lines) and the transistors' frequency at band codes 0, 8 and 15 (points), code 15
with only the feed of the line. The grey band is 2.25 to 2.55 GHz.

.. image:: startup.png

Start-up at ss_cold, mid band, tail code 1000, from a 2.5 fC kick (1.05 mV) at enable.

.. image:: calibration.png

Calibration at tt, mid band: the differential swing, and the tail code with done. The search tries
codes 8, 4, 6 and 5 and ends on code 4 with the half step.

.. image:: phase_noise.png

Leeson estimate of the phase noise at mid band at every corner. The cross marks the limit at 1 MHz.

The drawn core's picture is under Drawn core above.
