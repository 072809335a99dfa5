Design notes
============

Each entry is a failure met while building, with its cause and the fix that went in.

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

The drawn core took the top of the band
----------------------------------------

The first layout of the pair and the bank moved band code 0 at ss_hot from 2.670 GHz on the
schematic to 2.474 GHz, under the 2.55 GHz limit. The extracted bank carried 218 fF more than its
schematic at code 0. Metal4 ran over every MIM and was counted as met3 to met4 coupling on top of the
device, and the differential switches' two nodes faced each other along every finger in metal1. The
pair's tank lines crossed the opposite gate lines (44 fF a side across each coupling capacitor).
The second layout keeps metal off the MIMs except the top-plate strap, collects each switch node at
its own end of the fingers, and runs each tank bus beside the gate bar of its own phase. The pair
now adds 43 fF of differential tank capacitance instead of 69 fF, and the bank's range is 1287 fF
at tt against 1351 fF on its schematic. What stays fixed was taken out of the fixed MIM (two halves
of 16.1 um instead of one of 24.3 um).

Poly resistors across the bank's MIMs
-------------------------------------

To hold the off nodes at the tank's DC level we first put a kit poly resistor across each MIM. We had
taken res_high_po at 2 kohm per square, but it is about 320 ohm per square, so the intended 200 kohm
came out at 32 kohm. A resistor that low loads the tank whenever its unit is on (the full swing sits
across it), and the bit 0 unit's Q fell from 35 to 25. A long enough poly resistor carries so much
capacitance to the substrate that it is lossy at 2.4 GHz as well. The resistors are now long NMOS
(0.42/4) switched off by the band bit, which leave the unit Q at 34.

Gate charge slowed the DAC at enable and in the search
------------------------------------------------------

The first gate-switched DAC turned the base and code 1000 on at enable, and their gate charge lifted
the bias line, so the tail current arrived late and start-up grew from 20 ns to 31 ns at ss_cold and
39 ns at ss_hot. One enable switch at the DAC's output now cuts the current while the gates of the
base and code 1000 already sit on the bias line, and start-up is back to 18 ns at ss_cold. In the
search, the step from code 7 to 8 then took 22 ns at tt and 42 ns at ss_hot to settle within 1%. The
bias line was not the slow part: bit 3's gate reached the bias line through an nfet pass device with
under 0.1 V of overdrive (its source near 0.8 V, with body effect). Low-threshold pass devices and a
reference four times as strong bring the settling to 14.5 ns at ss_hot. The stronger reference
alone had left it at 37 ns, so it is the pass devices that count; the reference was kept at 480 uA
since every run since used it.

The DAC's mirrors lose current at low VSD
-----------------------------------------

At ss_hot band 15 the first DAC delivered 4.21 mA against 5.15 mA nominal, because its mirror
outputs sit at 0.38 V of VSD against 1.0 V at the reference diode. The search takes out any such
scale error, so we kept the mirrors at L = 0.25 um and gave the DAC its range and headroom through
proportional band steering and wider units instead.

A lower pbias cost amplitude
----------------------------

Moving pbias from 0.24 V to 0.14 V to give the DAC more headroom lowered the tail by 0.1 V, but the
tank's top then met the PMOS pair's triode edge sooner, and at ss_hot band 15 the amplitude at code 10
fell from 0.90 V to 0.83 V. pbias stays near 0.27 V at ss.

Extracted core ten times slower
-------------------------------

Magic extracts every finger and unit as a device of its own (931 MOS devices in the three drawn
blocks against about 60 in their schematics), and a whole-circuit calibration on the extracted core
ran past its 6 minute time-out. scripts/merge_extracted.py merges parallel fingers and wiring
capacitors into one device or capacitor each, keeping every width, junction area and capacitance,
and the whole-circuit runs use that netlist (about 1.5 minutes for one calibration). Merged devices
take one mismatch draw each, where the fingers would have taken many.

A bench net named like a control vector
---------------------------------------

The sar bench's new half-step net was first called half, which is also the name of a vector in its
control section (half the supply). v(half) then found nothing and the run gave no figure. The net is
now halfstep.

Detector references switched with en
------------------------------------

The two-sided detector's ref0 and ref1 followers were first switched off with en like the rest of
the detector. ref0 must charge the top followers' coupling capacitors from 10 uA, and it had not
settled 85 ns after enable, when the first decision is read. ref0 and ref1 now stay on while
disabled (36 to 50 uA), and en gates only the hold and replica branches.

Summing resistors shifted the detector's trip
---------------------------------------------

det and rep are midpoints of resistors between the bottom and top halves, so a current flows from
one half to the other. Against 10 uA hold currents it moved the threshold by -0.4% (ff_hot) to -3.3%
(tt). A 30 kohm resistor between the two replica outputs makes each replica lose the same share of
its current as its followers, and the threshold stays within 1.6% of 1.0 V on sinusoids at every
corner.

Detector and comparator spread over budget
------------------------------------------

Over 30 mismatch samples at tt the differential peak at which the comparator first reads the swing
as high spread with a sigma of 1.58%, against the 1% that the calibration budget gives the detector
and comparator together. The comparator's offset (3.67 mV sigma) came mostly from its 8/0.5 input
pair and its 1/0.15 latch NMOS, which the kit's mismatch model scales up at that size. A 20/1 pair
and 3/0.5 latch NMOS bring it to 1.47 mV and the total to 1.35%; an nfet_01v8 pair would match
better but missed 8 ns at 0.55 V at ss_cold. The rest is the detector's own 1.29%, mostly its
replicas. Four-times-wider replicas gave 0.79% in a scratch trial, at the cost of 150 uA and a
lopsided threshold of 2.82% at ff_cold.

On the third attempt we shifted each device's threshold by 5 mV in turn and weighted the shift
with the kit's mismatch sigma. That predicted 1.23% for the detector against the 1.29% measured,
and showed that a replica counts twice as much as one follower (top replica 0.76%, bottom replica
0.57%, each top follower 0.39%). The replicas are now 32/0.15, the top followers 8/0.15 (2.7 fF
more on each tank node), and the replicas carry 152 uA, 3.8 times a follower's current density.
The wide replicas had left the thresholds spread over 4.1% across the corners, because xcross no
longer carried (k - 1) times the summing current. At 6.0 kohm the spread is 2.8%. The ratio is set
a little below the one that centres the sinusoid bench, since the running circuit trips 1.0 to 1.7%
lower. The trip sigma is 0.77% over 30 samples at tt, and detector_running is 2.50% at worst
(ss_hot). The replicas cost 230 uA more, so ff_hot now draws 16.0 mW, where no power row applies.
The larger replica sources put more gate charge on ibias, which in the block bench is still about
3 mV from its final level 65 ns after enable (about 20 ns before). The detector's disabled current
rose from 41 to 54 uA in the block bench and was not traced. No row covers either.

Band 15 out of codes at the fast, hot, low-supply crossing
----------------------------------------------------------

At ff, 1.7 V and 100 C band code 15 ended on tail code 15, the top of the range. At that crossing
the swing saturates against the tail's headroom, so each code adds little amplitude and the search
climbs. The DAC's reference now grows by 36 uA a band step instead of 32 uA, 6% more unit current at
band 15 and none at band 0. Band 15 then ends on code 13 there (0.990 V), and on code 11 at ss_hot
(0.968 V, VSD - VDSAT 0.173 V). Run with `signoff sim` on a copy of configs/crossings.toml, recorded in
doc/crossings.rst.

Flat model table at typical
---------------------------

The logic bench's amplitude table was first taken from the model at tt, mid band. The model's swing
meets the tail's headroom bound (1.26 V) from code 9 up, so codes 9 to 15 read the same amplitude, no
reference can pick codes 10 to 14, and the bench counted 44 failures on a correct search. The table
now comes from ss_hot, band 15, where every one of the 32 states has its own amplitude.

Model Rp leaves out the running pair's loss
-------------------------------------------

The model takes Rp from the tank's own Q, as its equations say. In the running circuit the
amplitude against tail current gives an effective Rp within 10% of that at four corners, but only
197 ohm against 293 ohm at ff_hot, where the pair and the tail's headroom load the tank. The model
then picks code 4 where the transistors pick 11. Both searches still end near the detector's
threshold, so the calibrated amplitudes agree within 5%, and the model bench prints both codes.
The small-signal output conductance of the pair at its DC point does not explain the gap at every
corner (it halves the error at ff_hot and adds one at tt), so it was not added.

Model tank sweep and a stopped tank
-----------------------------------

With one winding's resistance ten times too high the tank's -3 dB points fell outside the 1.5 to 3.5 GHz sweep
and the model bench failed to read Q, and with the transistors' tank stopped it divided by a zero
amplitude. The sweep now runs from 1 to 5 GHz, and a stopped tank ends the bench with a clear error,
since there is then no amplitude to compare.


Wiring resistance took the bank's unit Q below its row
------------------------------------------------------

With the bank redrawn from the kit's generators, one MIM a bit and via arrays at every stack, the
extracted bank gave unit_q 27.1 / 17.4 / 45.6 at tt / ss_hot / ff_cold before any resistance, and
15.9 at ss_hot once the recorded wiring went in. Most of the drop from the schematic's 20.3 is
capacitance: the generator's stripes put about 7 fF between sp0 and sn0, and Magic counts the
generator's metal4 over each MIM plate as metal3 to metal4 overlap. The rest is the bit 0 path,
about 0.5 ohm a side at typical, mostly mcon and via1 at the stripe ends, and twice that at the
high resistance corner. Metal2 along whole fingers saved resistance but cost as much in sp to sn
capacitance. The bit 0 switch went from 45 to 63 um (11 fingers of 5.73 um), which brought unit_q to
34.3 / 21.1 / 58.2 with the wiring in and lsb_step to 64.9 fF at ff_cold (limit 62).

The band fell 6% on the drawn core
----------------------------------

The first band run on the drawn core, with the fixed MIMs still at 16.1 um, gave code 0 at
2.459 GHz at ss_hot against 2.55 GHz. The drawn bank extracts about 200 fF more than its schematic
at code 0 (the planes over the MIM columns and the overlap counted on every plate), and the tank
lines add 76 pH of loop inductance, ahead of the whole core in the model. The fixed MIMs went to
14.4 um, which gave 2.627 GHz at ss_hot for code 0 and 2.175 GHz at ff_cold for code 15, both
stretch edges met. Feeding the bank from its middle, between the fixed MIMs, then cut the lines'
loop from 76 to 50 pH and raised code 0 at ss_hot to 2.642 GHz.

Poly resistor implant lost from all but the first GDS
-----------------------------------------------------

The core failed LVS with both of the pair's bias resistors read as generic poly, while the pair alone
passed. The script wrote pair.gds first and core.gds later in the same Magic session, and Magic
emitted the resistor's RPM layer into the first GDS only, so every later file lacked it. Each Magic
run now writes one cell (make layout runs it once for each of the four cells).

Lumped line inductance and the band ends
----------------------------------------

signoff takes no inductor into an extracted netlist, so the tank lines' inductance is a coupled pair
of inductors on the resonator's side of the core's pins. The design review of the plan showed that
this reads code 15 25 to 56 MHz low in a ladder of the bank's rows, since the bank's capacitance sits
along the lines. The band bench now bounds both ends: code 0 runs with the whole line ahead of the
core (its frequency reads low) and code 15 with only the feed ahead of every capacitor (it reads
high).

One resistor a path understates a shared trunk's far end
--------------------------------------------------------

The network gives each path one resistor, so a trunk that several sources share shows its mean drop,
and the review of the plan found a case where the far source dropped 1.55 times more. The supply drop
row now takes the whole DAC current through every piece up to the farthest mirror, and a stripe's
drop to its far end (half its length, where the network takes a third).

Gate wiring slowed the DAC's settling
-------------------------------------

The redrawn DAC first settled from code 7 to 8 in 15.85 ns at ss_hot against 15 ns. About 140 fF of
wiring sat on gt3. A poly bar joins each unit's four gates above the diffusion, gt3's track runs
lowest, right over the unit pads, and only four dacout straps cross the gate channels, which cut gt3
to 88 fF and the settling to 14.55 ns.

The MIM model is a bare capacitor
---------------------------------

The plan counted the kit's MIM model as carrying its plate and top-contact resistance, as the
model in the kit's reference folder does. The combined library that the benches load has a bare
capacitor, so the bank's record now carries each MIM's bottom plate (a third of a square of metal3)
and its top contacts (counted as via3 cuts, as the reference model does).

Inline comments in the schematic broke device names
---------------------------------------------------

merge_extracted.py read the words of a trailing `; comment` as nets, so the DAC's base and half-step
devices, whose schematic lines carry such comments, lost their names in the merged core and the
wiring script could not find them. The comment is cut before the line is read.
