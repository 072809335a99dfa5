next stage: share of its current steered against differential input
.include $ROOT/benches/next_stage.spice

* SUPPLY AND INPUTS
* inputs at the buffer's output level, vdd less 0.6 mA in 500 ohm
vsupply vdd 0 {vdd}
vcommon common 0 {vdd - 0.3}
vdifference difference 0 0
einp inp common difference 0 0.5
einn inn common difference 0 -0.5

* DEVICE
xload inp inn vdd 0 next_stage

.control
set num_threads=1
dc vdifference -0.8 0.8 0.01
let left = v(vdd) - v(xload.dn)
let right = v(vdd) - v(xload.dp)
let steered = 100*(left - right)/(left + right)
meas dc steered_030_pct find steered at=0.3
meas dc steered_044_pct find steered at=0.44
meas dc input_99_v when steered=99
.endc
.end
