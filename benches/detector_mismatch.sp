detector mismatch: amplitude at which the comparator first reads the swing above the reference
.param start = 0.91
.param step = 0.006
.param freq = 2.4g
.param period = {1/cal_clock_hz}

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
venable enablesource 0 pwl(0 0 1n 0 1.1n {vdd})
renable enablesource en 1k

* TANK
* The differential peak climbs by step every clock period from 35 ns, each step 10 ns ahead of the
* evaluation that reads it, so decision k (k >= 2) sees start + (k - 2)*step.
btankp tankpsource 0 v = 0.6 + 0.5*({start} + {step}*max(floor((time - 35n)/{period}), 0))*sin(2*pi*{freq}*time)
btankn tanknsource 0 v = 0.6 - 0.5*({start} + {step}*max(floor((time - 35n)/{period}), 0))*sin(2*pi*{freq}*time)
rtankp tankpsource tankp 150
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
* falls at 5 ns + k periods, when evaluation k begins
vclock clocksource 0 pulse({vdd} 0 5n 200p 200p {period/2-200p} {period})
rclock clocksource clockpin 50
xclockbuffer clockpin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* PERIOD FOR THE CONTROL SECTION
vperiod periodvalue 0 {period}
rperiod periodvalue 0 1meg

* DEVICE AND LOAD
xdut tankp tankn amp_ref det rep en ibias vdd 0 peak_detector
xcomparator det rep clk comp vdd 0 comparator
xload comp 0 0 vdd vdd compbuffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let period = v(periodvalue)
let t_stop = 5n + 34*period
set period = "$&period"
set supply = "$&v(vdd)"
set t_stop = "$&t_stop"
tran 5p $t_stop 0 10p
let period = $period
let swing = v(tankp) - v(tankn)
let difference = v(det) - v(rep)

* DECISIONS 2 TO 33
let amplitudes = vector(32)
let differences = vector(32)
let decisions = 0*vector(32)
let k = 2
while k < 34
  let t_evaluate = 5n + k*period
  let t_read = t_evaluate + period/2 - 1n
  let t_window = t_evaluate - 3n
  meas tran swing_pp pp swing from=$&t_window to=$&t_evaluate
  meas tran difference_avg avg difference from=$&t_window to=$&t_evaluate
  meas tran comp_at_read find v(comp) at=$&t_read
  let amplitudes[k - 2] = swing_pp/2
  let differences[k - 2] = difference_avg
  if comp_at_read > $supply/2
    let decisions[k - 2] = 1
  end
  let k = k + 1
end

* CROSSINGS
* The detector's own threshold is where det - rep crosses zero. The trip is the midpoint of the
* amplitudes on either side of the one change of decision.
let flips = 0
let threshold_v = -1
let trip_v = -1
let k = 1
while k < 32
  if decisions[k] <> decisions[k - 1]
    let flips = flips + 1
    let trip_v = (amplitudes[k] + amplitudes[k - 1])/2
    let offset_mv = 1e3*(differences[k] + differences[k - 1])/2
  end
  if differences[k] <= 0 and differences[k - 1] > 0
    let threshold_v = amplitudes[k - 1] + (amplitudes[k] - amplitudes[k - 1])*differences[k - 1]/(differences[k - 1] - differences[k])
  end
  let k = k + 1
end
echo decision_flips = $&flips
if threshold_v > 0
  let threshold_pct = (threshold_v - 1.0)*100
  echo threshold_v = $&threshold_v
  echo threshold_pct = $&threshold_pct
else
  echo no detector threshold: det - rep did not cross zero within the sweep
end
if flips = 1 and decisions[31] = 1
  let trip_pct = (trip_v - 1.0)*100
  echo trip_v = $&trip_v
  echo trip_pct = $&trip_pct
  echo comparator_offset_mv = $&offset_mv
else
  echo no trip: the decisions did not change once, from low to high, within the sweep
end
.endc
.end
