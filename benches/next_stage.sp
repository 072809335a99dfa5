next stage: share of its current steered against differential input, at the buffer's output common mode
.include $ROOT/benches/next_stage.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref 0 iref {ref_current}
rref iref 0 1meg
xbias iref vdd 0 0 0 0 pbias dacbias detbias bufbias vdd 0 bias

* BUFFER FROM A TANK-LIKE SOURCE
* The sweep takes its common mode from this buffer while it switches. That average sits
* 10 to 90 mV below the buffer's balanced operating point, because the tail mirror gains
* current as the tail node rises.
vtankp sourcep 0 sin(0.65 0.5 2.4g)
vtankn sourcen 0 sin(0.65 0.5 2.4g 0 0 180)
rtankp sourcep tankp 150
rtankn sourcen tankn 150
xbuffer tankp tankn outp outn bufbias vdd 0 cml_buffer
xnext outp outn vdd 0 next_stage

* SWEPT COPY
vcommon common 0 0
vdifference difference 0 0
einp inp common difference 0 0.5
einn inn common difference 0 -0.5
xload inp inn vdd 0 next_stage

.control
set num_threads=1
save v(outp) v(outn) v(xload.dn) v(xload.dp) v(vdd) v(common)

* OUTPUT COMMON MODE
* ten cycles at 2.4 GHz, from 4 ns when the coupling has settled
tran 1p 8.2n 0 1p
let output_common = (v(outp) + v(outn))/2
meas tran common_mode_v avg output_common from=4n to=8.16667n
alter vcommon dc = $&common_mode_v

* STEERING SWEEP
dc vdifference -0.9 0.9 0.005
let left = v(vdd) - v(xload.dn)
let right = v(vdd) - v(xload.dp)
let steered = 100*(left - right)/(left + right)
meas dc swept_common_v find v(common) at=0
meas dc steered_044_pct find steered at=0.44
meas dc steered_060_pct find steered at=0.6
meas dc input_99_v when steered=99
.endc
.end
