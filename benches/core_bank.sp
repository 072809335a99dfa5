core: the bank's Q through the tank lines at band codes 0 and 15, 2.55 GHz, core disabled
.include $ROOT/build/wired/tank_lines.spice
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

* DISABLED CORE
* en low turns the DAC off and pbias at vdd the PMOS; the tank then rests at 0 V through
* the 1 Mohm feeds, as it does with en low, and the NMOS are off. The feeds add the same
* conductance at every code, which is taken out of the figures.
rfeedp tankp 0 1meg
rfeedn tankn 0 1meg
xlines portp portn tankp tankn tank_lines
iprobe portn portp dc 0 ac 1
xdut tankp tankn 0 0 0 0 0 band0 band1 band2 band3 0 vdd vdd vdd 0 core

.control
set num_threads=1

* CODE 0
ac lin 1 2.55g 2.55g
let y0 = 1/(v(portp) - v(portn))

* CODE 15
alterparam bit0 = 1
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 1
reset
ac lin 1 2.55g 2.55g
let y15 = 1/(v(portp) - v(portn))

* FIGURES
let feeds = 1/2meg
let q_code0 = imag(ac1.y0)/(real(ac1.y0) - feeds)
let q_code15 = imag(y15)/(real(y15) - feeds)
let c_code0_ff = 1e15*imag(ac1.y0)/(2*pi*2.55e9)
let c_code15_ff = 1e15*imag(y15)/(2*pi*2.55e9)
echo q_code0 = $&q_code0
echo q_code15 = $&q_code15
echo c_code0_ff = $&c_code0_ff
echo c_code15_ff = $&c_code15_ff
.endc
.end
