calibration logic alone, against a detector that flips above a target code
.include $ROOT/cells/sar_cal.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK
* rising edges at 10 ns and every period after
vclk clksrc 0 pulse(0 {vdd} 10n 200p 200p {0.5/cal_clock_hz-200p} {1/cal_clock_hz})
rclk clksrc cal_clk 50

* ENABLE
* en rises 1 ns after a clock edge, the slowest case for the synchroniser, and
* falls after done to show the reset
.param en_rise=51n en_fall=300n
ven ensrc 0 pwl(0 0 {en_rise} 0 {en_rise+200p} {vdd} {en_fall} {vdd} {en_fall+200p} 0)
ren ensrc en 1k

* DETECTOR AND COMPARATOR MODEL
* The swing is above the reference whenever the code is above target_code. The
* decision is taken at each falling clkcomp edge, appears 3 ns later and holds
* for a full period, as the StrongARM and its latch do.
.param target_code=9
vtarget target 0 {target_code}
bcode code 0 v=8*(v(code3)>{vdd/2} ? 1 : 0)+4*(v(code2)>{vdd/2} ? 1 : 0)+2*(v(code1)>{vdd/2} ? 1 : 0)+(v(code0)>{vdd/2} ? 1 : 0)
babove above 0 v=v(code)>{target_code+0.5} ? {vdd} : 0
abenchin [above clkcomp] [above_d clkcomp_d] bench_in
aclkinv clkcomp_d sample_d bench_inv
alatch above_d sample_d NULL NULL comp_d NULL bench_latch
abenchout [comp_d] [compsrc] bench_out
rcomp compsrc comp 1k
.model bench_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bench_inv d_inverter rise_delay=1p fall_delay=1p
.model bench_latch d_dff clk_delay=3n set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model bench_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* DUT AND LOADS
* clkcomp carries an estimate of the StrongARM clock load
xdut cal_clk en comp code0 code1 code2 code3 halfstep done clkcomp vdd 0 sar_cal
cl0 code0 0 20f
cl1 code1 0 20f
cl2 code2 0 20f
cl3 code3 0 20f
cld done 0 20f
clc clkcomp 0 30f

.control
set num_threads=1
save v(vdd) v(target) v(code) v(done) v(en) v(comp) v(clkcomp) v(code0) v(code1) v(code2) v(code3) v(halfstep)
tran 20p 330n

* MEASURES
let half = v(vdd)[0]/2
let t_en = -1
let t_done = -1
let t_half = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
meas tran code_idle find v(code) at=45n
meas tran done_idle find v(done) at=45n
meas tran code_settled find v(code) at=260n
meas tran code_final find v(code) at=299n
meas tran code_reset find v(code) at=320n
meas tran done_reset find v(done) at=320n
meas tran half_idle find v(halfstep) at=45n
meas tran t_half when v(halfstep)=$&half rise=1
meas tran half_reset find v(halfstep) at=320n

* CHECKS
* A missing edge leaves its time at -1 and counts as an error.
let target = v(target)[0]
let errors = 0
if t_en < 0 | t_done < t_en
  let errors = errors + 1
end
if abs(code_final - target) > 0.1 | abs(code_settled - code_final) > 0.1
  let errors = errors + 1
end
if abs(code_idle - 8) > 0.1 | done_idle > half
  let errors = errors + 1
end
if abs(code_reset - 8) > 0.1 | done_reset > half
  let errors = errors + 1
end
* the half step rises with the final code, and done one clock later
if half_idle > half | half_reset > half | t_half < t_en | t_done - t_half < 15n
  let errors = errors + 1
end
let final = code_final
echo "final_code = $&final"
if t_done > t_en & t_en > 0
  let done_ns = (t_done - t_en)*1e9
  echo "done_ns = $&done_ns"
end
if t_half > t_en & t_en > 0
  let half_to_done_ns = (t_done - t_half)*1e9
  echo "half_to_done_ns = $&half_to_done_ns"
end
echo "code_errors = $&errors"
.endc
.end
