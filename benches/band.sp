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
* tail code 1000 from kit buffers, as the SAR leaves it before release
.param band_code=0
ven enpin 0 pwl(0 0 1n 0 1.2n {vdd})
vband bandsrc 0 {vdd*(band_code > 7)}
vbl bandlow 0 0
vhi hi 0 {vdd}
xc0 bandlow 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xc1 bandlow 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xc2 bandlow 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xc3 hi 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* DUT
xosc vdd 0 irefp amp_ref clk enpin bandsrc bandsrc bandsrc bandsrc code0 code1 code2 code3 outp outn comp oscillator
xload outp outn vdd 0 next_stage
xcl comp 0 0 vdd vdd compbuf sky130_fd_sc_hd__buf_2
.ic v(xosc.tankp)=0.001 v(xosc.tankn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xosc.tankp) v(xosc.tankn)
tran 5p 30n 0 5p
let vd = v(xosc.tankp) - v(xosc.tankn)
wrdata band_high.txt vd
alterparam band_code=15
reset
save v(xosc.tankp) v(xosc.tankn)
tran 5p 30n 0 5p
let vd = v(xosc.tankp) - v(xosc.tankn)
wrdata band_low.txt vd
.endc
.end
