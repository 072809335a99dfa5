band coverage at band codes 0 and 15
.include $ROOT/cells/core.spice
.include $ROOT/cells/oscillator.spice
.include $ROOT/benches/next_stage.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
iref 0 irefp {ref_current}
rref irefp 0 1meg
cref irefp 0 1p
vref refsrc 0 {amp_ref}
rref2 refsrc amp_ref 1k
vclk clksrc 0 pulse(0 {vdd} 0 200p 200p {0.5/cal_clock_hz-200p} {1/cal_clock_hz})
rclk clksrc clkpin 50
xck clkpin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* CONTROLS
* tail code 1000 from kit buffers, as the SAR leaves it before release; band code 0
* first, then 15, each from its own enable
.param band_end=0

* TANK LINES
* The lines' inductance lies ahead of the core's pins, while the bank's capacitance sits along
* them. Band code 0 runs with the whole line ahead of the core, which reads its frequency low,
* and band code 15 with only the feed ahead of every capacitor, which reads it high.
.param line_whole=1
ven ensrc 0 pwl(0 0 1n 0 1.2n {vdd})
ren ensrc enpin 1k
vband bandsrc 0 {vdd*band_end}
rband bandsrc bandpin 1k
vbl bandlow 0 0
vhi hi 0 {vdd}
xc0 bandlow 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xc1 bandlow 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xc2 bandlow 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xc3 hi 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* DUT
xhalf bandlow 0 0 vdd vdd half sky130_fd_sc_hd__buf_1
xosc vdd 0 irefp amp_ref clk enpin bandpin bandpin bandpin bandpin code0 code1 code2 code3 half outp outn comp oscillator lines={line_whole}
xload outp outn vdd 0 next_stage
xcl comp 0 0 vdd vdd compbuf sky130_fd_sc_hd__buf_2

* START KICK
* 2.5 fC into the tank as en rises, about 1 mV differential
.param kick=2.5f
ikick xosc.tankn xosc.tankp pulse(0 {kick/10p} 1.1n 1p 1p 10p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xosc.tankp) v(xosc.tankn)
tran 5p 30n 0 5p
let vd = v(xosc.tankp) - v(xosc.tankn)
wrdata band_high.txt vd
alterparam band_end=1
alterparam line_whole=0
reset
save v(xosc.tankp) v(xosc.tankn)
tran 5p 30n 0 5p
let vd = v(xosc.tankp) - v(xosc.tankn)
wrdata band_low.txt vd
.endc
.end
