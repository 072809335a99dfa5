start-up from enable at mid band and tail code 1000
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
* .op sees en high for the pair's gm at the DC point; the transient starts from
* the disabled operating point, and en reaches the pin through 1 kohm
ven ensrc 0 dc {vdd} pwl(0 0 1n 0 1.2n {vdd})
ren ensrc enpin 1k
vlo lo 0 0
vhi hi 0 {vdd}
xc0 lo 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xc1 lo 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xc2 lo 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
xc3 hi 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2

* DUT, band code 1000
xhalf lo 0 0 vdd vdd half sky130_fd_sc_hd__buf_1
rbandlo lo bandlo 1k
rbandhi hi bandhi 1k
xosc vdd 0 irefp amp_ref clk enpin bandlo bandlo bandlo bandhi code0 code1 code2 code3 half outp outn comp oscillator
xload outp outn vdd 0 next_stage
xcl comp 0 0 vdd vdd compbuf sky130_fd_sc_hd__buf_2

* START KICK
* 2.5 fC into the tank as en rises, about 1 mV differential on the 2.5 pF mid-band
* tank at ss; the post script prints the kick it finds
.param kick=2.5f
ikick xosc.tankn xosc.tankp pulse(0 {kick/10p} 1.1n 1p 1p 10p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let gm_n_ms = @m.xosc.xcore.xpair_xmn1.msky130_fd_pr__nfet_01v8[gm] * 1000
let gm_p_ms = @m.xosc.xcore.xpair_xmp1.msky130_fd_pr__pfet_01v8[gm] * 1000
let tail_v = v(xosc.xcore.tail)
print gm_n_ms gm_p_ms tail_v
save v(xosc.tankp) v(xosc.tankn) v(enpin)
tran 5p 60n 0 5p
let vd = v(xosc.tankp) - v(xosc.tankn)
let en = v(enpin)
wrdata startup.txt vd en
.endc
.end
