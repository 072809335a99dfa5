detector: det - rep at 0.9, 1.0 and 1.1 V differential peak
.param amp = 1.0
.param freq = 2.4g
.param drop = 0.3
.param period = {1/cal_clock_hz}

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
venable enablesource 0 pwl(0 0 1n 0 1.1n {vdd})
renable enablesource en 1k

* TANK
* The differential peak steps down by drop at 70 ns to measure how fast det follows a falling swing.
btankp tankpsource 0 v = 0.6 + 0.5*({amp} - {drop}*min(max((time - 70n)/200p, 0), 1))*sin(2*pi*{freq}*time)
btankn tanknsource 0 v = 0.6 - 0.5*({amp} - {drop}*min(max((time - 70n)/200p, 0), 1))*sin(2*pi*{freq}*time)
rtankp tankpsource tankpprobe 150 ; tank source impedance
vtankp_probe tankpprobe tankp 0
rtankn tanknsource tankn 150

* AMPLITUDE REFERENCE
vreference referencesource 0 {amp_ref}
rreference referencesource amp_ref 1k

* BIAS CURRENT
ireference vdd biasgate 10u
rreferencesource biasgate 0 1meg
creferencesource biasgate 0 1p
xbiasdiode biasgate biasgate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbiasmirror ibias biasgate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK
vclock clocksource 0 pulse({vdd} 0 5n 200p 200p {period/2-200p} {period})
rclock clocksource clockpin 50
xclockbuffer clockpin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* DEVICE AND LOAD
xdut tankp tankn amp_ref det rep en ibias vdd 0 peak_detector
xcomparator det rep clk comp vdd 0 comparator
xload comp 0 0 vdd vdd compbuffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1
set points = ( )

* THREE AMPLITUDES AT 2.4 GHZ
foreach amplitude 0.9 1.0 1.1
  alterparam amp = $amplitude
  reset
  tran 5p 100n 0 10p
  let swing = v(tankp) - v(tankn)
  let det_rep = v(det) - v(rep)
  meas tran swing_pp pp swing from=45n to=65n
  meas tran det_rep_avg avg det_rep from=45n to=65n
  let amplitude_v = swing_pp/2
  let difference_mv = det_rep_avg*1e3
  set points = ( $points $&amplitude_v $&difference_mv )
  if $amplitude = 1.0
    meas tran tankp_pp pp v(tankp) from=45n to=65n
    meas tran gatep_pp pp v(xdut.gatep) from=45n to=65n
    meas tran input_current_pp pp i(vtankp_probe) from=45n to=65n
    meas tran rep_level avg v(rep) from=45n to=65n
    meas tran ripple_24 pp v(det) from=62n to=64n
    meas tran det_before avg v(det) from=60n to=70n
    meas tran det_after avg v(det) from=90n to=100n
    let low = det_before + 0.1*(det_after - det_before)
    let high = det_before + 0.5*(det_after - det_before)
    meas tran t_low when v(det)=$&low rise=1 from=70n
    meas tran t_high when v(det)=$&high rise=1 from=70n
    let coupling_loss_pct = (1 - gatep_pp/tankp_pp)*100
    let input_cap_ff = input_current_pp/(2*pi*2.4e9*tankp_pp)*1e15
    let fall_rate_mv_per_ns = 0.4*(det_after - det_before)/(t_high - t_low)*1e-6
    set ripple_24 = "$&ripple_24"
    echo coupling_loss_pct = $&coupling_loss_pct
    echo input_cap_ff = $&input_cap_ff
    echo rep_v = $&rep_level
    echo fall_rate_mv_per_ns = $&fall_rate_mv_per_ns
  end
end

* RIPPLE AT THE LOWEST TANK FREQUENCY
alterparam amp = 1.0
alterparam freq = 2.0g
reset
tran 5p 65n 0 10p
meas tran ripple_20 pp v(det) from=62n to=64n
let ripple_mv = 1e3*ripple_20
if $ripple_24 > ripple_20
  let ripple_mv = 1e3*$ripple_24
end
echo ripple_mv = $&ripple_mv

* THRESHOLD
let values = vector(6)
let i = 0
foreach value $points
  let values[i] = $value
  let i = i + 1
end
let amplitudes = vector(3)
let differences = vector(3)
let amplitudes[0] = values[0]
let amplitudes[1] = values[2]
let amplitudes[2] = values[4]
let differences[0] = values[1]
let differences[1] = values[3]
let differences[2] = values[5]
let det_minus_rep_090_mv = differences[0]
let det_minus_rep_100_mv = differences[1]
let det_minus_rep_110_mv = differences[2]
echo det_minus_rep_090_mv = $&det_minus_rep_090_mv
echo det_minus_rep_100_mv = $&det_minus_rep_100_mv
echo det_minus_rep_110_mv = $&det_minus_rep_110_mv
* zero of the least-squares line through the three points
let slope = mean((amplitudes - mean(amplitudes))*(differences - mean(differences)))/mean((amplitudes - mean(amplitudes))^2)
let threshold_v = mean(amplitudes) - mean(differences)/slope
let threshold_error_pct = abs(threshold_v - 1.0)/1.0*100
echo threshold_v = $&threshold_v
echo threshold_error_pct = $&threshold_error_pct
.endc
.end
