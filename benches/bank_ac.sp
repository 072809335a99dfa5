cap_bank: differential capacitance and Q at 2.55 GHz, band codes 0, 1 and 15, and the tuning range
.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
.param bit3 = 0

* SUPPLY
vsupply vdd 0 {vdd}

* BAND LINES
* kit buffers drive the switch gates, as in the oscillator
vbit0 bit0source 0 {vdd*bit0}
vbit1 bit1source 0 {vdd*bit1}
vbit2 bit2source 0 {vdd*bit2}
vbit3 bit3source 0 {vdd*bit3}
xbuffer0 bit0source 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuffer1 bit1source 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuffer2 bit2source 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
xbuffer3 bit3source 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_2

* TANK
* The pair holds the tank near 0.8 V. The 10 kohm feeds add the same conductance at every code,
* so they drop out of the differences.
vcommon common 0 0.8
rcommonp common tankp 10k
rcommonn common tankn 10k
iprobe tankn tankp dc 0 ac 1

* DEVICE
xdut tankp tankn band0 band1 band2 band3 vdd 0 cap_bank

.control
set num_threads=1
let omega = 2*pi*2.55e9

* CODE 0
ac lin 1 2.55g 2.55g
let y0 = 1/(v(tankp) - v(tankn))

* CODE 1
alterparam bit0 = 1
reset
ac lin 1 2.55g 2.55g
let y1 = 1/(v(tankp) - v(tankn))

* CODE 15
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
ac lin 1 2.55g 2.55g
let y15 = 1/(v(tankp) - v(tankn))

* FIGURES
let c0_ff = 1e15*imag(ac1.y0)/omega
let c15_ff = 1e15*imag(y15)/omega
let step_lsb_ff = 1e15*imag(ac2.y1 - ac1.y0)/omega
let range_ff = c15_ff - c0_ff
let step_mean_ff = range_ff/15
let unit_q = imag(ac2.y1 - ac1.y0)/real(ac2.y1 - ac1.y0)
let bank_q = imag(y15 - ac1.y0)/real(y15 - ac1.y0)
echo c0_ff = $&c0_ff
echo c15_ff = $&c15_ff
echo step_lsb_ff = $&step_lsb_ff
echo range_ff = $&range_ff
echo step_mean_ff = $&step_mean_ff
echo unit_q = $&unit_q
echo bank_q = $&bank_q
.endc
.end
