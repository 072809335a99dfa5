detector: det - rep at 0.9, 1.0 and 1.1 V differential peak, on sinusoids and on a lopsided swing
.param amp = 1.0
.param lopsided = 0
.param freq = 2.4g
.param drop = 0.3
.param period = {1/cal_clock_hz}

* SUPPLY AND ENABLE
* The detector has its own supply source, so its current is read apart from the comparator's.
vsupply vdd 0 {vdd}
vdetector vdddetector 0 {vdd}
venable enablesource 0 pwl(0 0 1n 0 1.1n {vdd})
renable enablesource en 1k

* TANK
* With lopsided = 1 both nodes carry a second and a fourth harmonic in common mode, at about the
* phases of the running tank at ff_hot band 0. The second is set a little above the running tank's,
* so each node dips 0.08 V further below its mean than it rises, while the differential peak stays amp.
* The differential peak steps down by drop at 70 ns to measure how fast the detector follows a falling swing.
btankp tankpsource 0 v = 0.6 + 0.5*({amp} - {drop}*min(max((time - 70n)/200p, 0), 1))*sin(2*pi*{freq}*time)
+ + {lopsided}*{amp}*(0.056*cos(4*pi*{freq}*time - 0.611) + 0.012*cos(8*pi*{freq}*time - 1.047))
btankn tanknsource 0 v = 0.6 - 0.5*({amp} - {drop}*min(max((time - 70n)/200p, 0), 1))*sin(2*pi*{freq}*time)
+ + {lopsided}*{amp}*(0.056*cos(4*pi*{freq}*time - 0.611) + 0.012*cos(8*pi*{freq}*time - 1.047))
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
xdut tankp tankn amp_ref det rep en ibias vdddetector 0 peak_detector
xcomparator det rep clk comp vdd 0 comparator
xload comp 0 0 vdd vdd compbuffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1

* SUPPLY CURRENT WHILE DISABLED
tran 5p 1n
meas tran current_off avg i(vdetector) from=0.2n to=0.9n
let supply_off_ua = -current_off*1e6
echo supply_off_ua = $&supply_off_ua

* SINUSOIDS, THEN THE LOPSIDED SWING
foreach shape 0 1
  set points = ( )
  foreach amplitude 0.9 1.0 1.1
    alterparam amp = $amplitude
    alterparam lopsided = $shape
    reset
    if $shape = 0 and $amplitude = 1.0
      tran 5p 100n 0 10p
    else
      tran 5p 65n 0 10p
    end
    let swing = v(tankp) - v(tankn)
    let difference = v(det) - v(rep)
    meas tran swing_pp pp swing from=45n to=65n
    meas tran difference_avg avg difference from=45n to=65n
    let amplitude_v = swing_pp/2
    let difference_mv = difference_avg*1e3
    set points = ( $points $&amplitude_v $&difference_mv )
    if $shape = 0 and $amplitude = 1.0
      meas tran tankp_pp pp v(tankp) from=45n to=65n
      meas tran gatep_pp pp v(xdut.gatep) from=45n to=65n
      meas tran gatetp_pp pp v(xdut.gatetp) from=45n to=65n
      meas tran ref0_level avg v(xdut.ref0) from=45n to=65n
      meas tran ref1_level avg v(xdut.ref1) from=45n to=65n
      meas tran input_current_pp pp i(vtankp_probe) from=45n to=65n
      meas tran det_level avg v(det) from=45n to=65n
      meas tran rep_level avg v(rep) from=45n to=65n
      meas tran current_on avg i(vdetector) from=45n to=65n
      meas tran ripple_24 pp difference from=62n to=64n
      meas tran before avg difference from=60n to=70n
      meas tran after avg difference from=90n to=100n
      let low = before + 0.1*(after - before)
      let high = before + 0.5*(after - before)
      let t_low = -1
      let t_high = -1
      meas tran t_low when difference=$&low rise=1 from=70n
      meas tran t_high when difference=$&high rise=1 from=70n
      let coupling_loss_pct = (1 - gatep_pp/tankp_pp)*100
      let coupling_loss_top_pct = (1 - gatetp_pp/tankp_pp)*100
      let ref_difference_mv = (ref1_level - ref0_level)*1e3
      let ref_headroom_v = v(vdddetector)[0] - ref1_level
      let input_cap_ff = input_current_pp/(2*pi*2.4e9*tankp_pp)*1e15
      let input_cm_min_v = min(det_level, rep_level)
      let input_cm_max_v = max(det_level, rep_level)
      let supply_ua = -current_on*1e6
      set ripple_24 = "$&ripple_24"
      echo coupling_loss_pct = $&coupling_loss_pct
      echo coupling_loss_top_pct = $&coupling_loss_top_pct
      echo ref_difference_mv = $&ref_difference_mv
      echo ref_headroom_v = $&ref_headroom_v
      echo input_cap_ff = $&input_cap_ff
      echo det_v = $&det_level
      echo rep_v = $&rep_level
      echo input_cm_min_v = $&input_cm_min_v
      echo input_cm_max_v = $&input_cm_max_v
      echo supply_ua = $&supply_ua
      * a 'when' that never crossed leaves its preset, and the figure is then not printed
      if t_low > 0 and t_high > t_low
        let fall_rate_mv_per_ns = 0.4*(after - before)/(t_high - t_low)*1e-6
        echo fall_rate_mv_per_ns = $&fall_rate_mv_per_ns
      else
        echo no fall rate: det - rep did not cross its 10% and 50% levels after the step
      end
    end
  end

  * zero of the least-squares line through the three points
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
  let slope = mean((amplitudes - mean(amplitudes))*(differences - mean(differences)))/mean((amplitudes - mean(amplitudes))^2)
  let threshold_v = mean(amplitudes) - mean(differences)/slope
  let threshold_error_pct = abs(threshold_v - 1.0)/1.0*100
  let det_minus_rep_090_mv = differences[0]
  let det_minus_rep_100_mv = differences[1]
  let det_minus_rep_110_mv = differences[2]
  if $shape = 0
    echo det_minus_rep_090_mv = $&det_minus_rep_090_mv
    echo det_minus_rep_100_mv = $&det_minus_rep_100_mv
    echo det_minus_rep_110_mv = $&det_minus_rep_110_mv
    echo slope_mv_per_v = $&slope
    echo threshold_v = $&threshold_v
    echo threshold_error_pct = $&threshold_error_pct
  else
    echo lopsided_090_mv = $&det_minus_rep_090_mv
    echo lopsided_100_mv = $&det_minus_rep_100_mv
    echo lopsided_110_mv = $&det_minus_rep_110_mv
    echo threshold_lopsided_v = $&threshold_v
    echo threshold_lopsided_error_pct = $&threshold_error_pct
  end
end

* RIPPLE AT THE LOWEST TANK FREQUENCY
alterparam amp = 1.0
alterparam lopsided = 0
alterparam freq = 2.0g
reset
tran 5p 65n 0 10p
let difference = v(det) - v(rep)
meas tran ripple_20 pp difference from=62n to=64n
let ripple_mv = 1e3*ripple_20
if $ripple_24 > ripple_20
  let ripple_mv = 1e3*$ripple_24
end
echo ripple_mv = $&ripple_mv
.endc
.end
