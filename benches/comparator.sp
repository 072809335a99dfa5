comparator: 2 mV decisions at 0.55 V and 1.0 V input common mode
.param cm = 0.55
.param step = 2m
.param period = {1/cal_clock_hz}

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK
* Starts high and falls at 5 ns, so evaluation k begins at 5 ns + k periods.
vclock clocksource 0 pulse({vdd} 0 5n 200p 200p {period/2-200p} {period})
rclock clocksource clockpin 50
xclockbuffer clockpin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* INPUTS
* The difference flips sign 2 ns after each rising clk edge, so the latch must toggle every cycle.
vdifference difference 0 pulse({step/2} {-step/2} {period*0.85} 100p 100p {period-100p} {2*period})
brepsource repsource 0 v = {cm} + v(difference)
bdetsource detsource 0 v = {cm} - v(difference)
rrep repsource rep 10k ; detector output impedance
rdet detsource det 10k
crep rep 0 200f ; detector hold and filter capacitance
cdet det 0 200f

* DECISION MONITOR
* Near 1 while comp sits on the wrong side of vdd/2 for the present input; its integral over an evaluation is the decision time.
bpending pending 0 v = 0.5*(1 - tanh(40*(v(comp) - v(vdd)/2)*v(difference)/{step/2}))

* PERIOD FOR THE CONTROL SECTION
vperiod periodvalue 0 {period}
rperiod periodvalue 0 1meg

* DEVICE AND LOAD
xdut det rep clk comp vdd 0 comparator
xload comp 0 0 vdd vdd compbuffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let half = v(vdd)/2
let period = v(periodvalue)
let t_stop = 6*period + 10n
set supply = "$&v(vdd)"
set half = "$&half"
set period = "$&period"
set t_stop = "$&t_stop"
set wrong = 0

* SIX DECISIONS AT EACH COMMON MODE
foreach cmv 0.55 1.0
  alterparam cm = $cmv
  reset
  tran 10p $t_stop
  let period = $period
  let wrong = $wrong
  let t_worst = 0
  let k = 0
  while k < 6
    let t_fall = 5n + k*period
    let t_rise = t_fall + period/2 + 100p
    let t_clock = -1
    meas tran t_clock when v(clk)=$half fall=1 from=$&t_fall
    if t_clock < t_fall
      let wrong = wrong + 1
    end
    * the first decision has no known previous state, so only its level counts
    if k > 0
      meas tran t_decision integ v(pending) from=$&t_clock to=$&t_rise
      if t_decision > t_worst
        let t_worst = t_decision
      end
    end
    meas tran comp_at_rise find v(comp) at=$&t_rise
    let expected = 1 - (k - 2*floor(k/2))
    if abs(comp_at_rise/$supply - expected) > 0.2
      let wrong = wrong + 1
    end
    let k = k + 1
  end
  set wrong = "$&wrong"
  let t_worst_ns = t_worst*1e9
  if $cmv = 0.55
    echo t_resolve_055_ns = $&t_worst_ns
  else
    echo t_resolve_100_ns = $&t_worst_ns
  end
end
echo wrong_decisions = $wrong
.endc
.end
