Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that went in.

Tank capacitance far below the budget
-------------------------------------

The first tank tuned well above the band. We had counted the pair, bank and buffer capacitance
from hand estimates, and the NMOS and PMOS pairs at L = 0.15 um carry far less than those estimates.
The bank now has a fixed differential MIM (24.3 um square, about 1.2 pF) across the tank, sized so that
code 0 sits near 2.8 GHz and code 15 near 2.1 GHz at typical.

PMOS mirror threshold at minimum length
---------------------------------------

The tail DAC mirrors were first drawn at L = 0.15 um. The pfet_01v8 threshold rolls off strongly at
short length (about 0.85 V at 0.15 um against 1.0 V at 0.35 um), so a mirror at minimum length sits
on the steepest part of that curve. The mirrors were moved to L = 0.25 um, with 1 um of width per
10 uA, which keeps VDSAT near 0.25 V. The series switches stay at L = 0.15 um and as wide as their
mirrors.

$ROOT in library cells
----------------------

The sar_cal cell names its Verilator library through $ROOT. The sign-off command substitutes $ROOT in
decks and in the files that they include, but not in cells listed under [library], so d_cosim looked
for a path that began with a literal $ROOT. sar_cal is included by the decks that need it and is not
in [library].

Verilator start-up state
------------------------

The SAR resets on the falling edge of en. Under Verilator no edge is seen at time zero, so the
registers did not start from their reset values. The library is built with --x-initial-edge,
which fires that edge at time zero as Icarus and a real reset flop do, and the SAR shows code 1000
before en rises.

Code bits change a few hundred picoseconds apart
------------------------------------------------

The four code bits leave the bridges with slightly different delays. The calibrate post script first
read each bit change as a separate trial and counted too many trials. Changes closer than 2 ns are now
taken as one update.

Sign of the PMOS drain-source voltage
-------------------------------------

The first DAC margin figures from the calibrate bench had the wrong sign, because the bench
subtracted the pfet's signed operating-point values. The bench now takes the magnitude of both vds
and vdsat before it forms VSD minus VDSAT.

Post script failing on a stopped tank
-------------------------------------

With the transformer coupling reversed the tank inductance falls to 2L(1 - k) and the core does not
oscillate. The calibrate post script raised an error on the missing cycles before it printed any
figure, so the run gave no amplitude at all. The amplitude of a stopped tank is now read as half the
peak-to-peak of the window, and the output swing is always read that way, so a dead tank or a dead
buffer is reported by its figure.

Output swing limit from a hand figure
-------------------------------------

The first output_swing row asked for 0.3 V differential peak, taken from the hand estimate that a
20 um pair switches fully at 0.3 V. The next_stage bench sweeps the next-stage copy with its inputs
at the buffer's output level, vdd less 0.3 V. At tt it steers 92.8% of its current at 0.3 V and
99.5% at 0.44 V, so the row now asks for 0.44 V. The copy needs more drive when fast and hot, 0.57 V
for 99% at ff_hot and 94% at 0.44 V there, against a calibrated swing of 0.48 V at ff_hot in
sign-off run 1. The row keeps its tt basis, and the buffer was not changed. The sweep figures are
from `signoff sim` of the next_stage bench at each corner on 2026-12-23.
