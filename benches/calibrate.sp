whole-circuit calibration at mid band, then a 50 mV supply step
.include $ROOT/cells/core.spice
.include $ROOT/cells/oscillator.spice
.include $ROOT/cells/sar_cal.spice
.include $ROOT/cells/feltank.spice
.include $ROOT/benches/next_stage.spice

* SUPPLY
* stepped by 50 mV at 260 ns, after done, for the pushing figure
vdd vdd 0 pwl(0 {vdd} 260n {vdd} 261n {vdd+0.05})

* REFERENCES AND CLOCK
iref 0 irefp {ref_current}
rref irefp 0 1meg
cref irefp 0 1p
vref refsrc 0 {amp_ref}
rref2 refsrc amp_ref 1k
vclk clksrc 0 pulse(0 {vdd} 0 200p 200p {0.5/cal_clock_hz-200p} {1/cal_clock_hz})
rclk clksrc cal_clk 50

* CONTROLS
* en rises just after a clock edge, the slowest case for the synchroniser
.param band_code=8
ven enpin 0 pwl(0 0 1n 0 1.2n {vdd})
vb0 b0 0 {vdd*(band_code - 2*floor(band_code/2))}
vb1 b1 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vb2 b2 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
vb3 b3 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}

* DUT AND LOADS
xdut vdd 0 irefp amp_ref cal_clk enpin b0 b1 b2 b3 outp outn code0 code1 code2 code3 done feltank
xload outp outn vdd 0 next_stage
cl0 code0 0 20f
cl1 code1 0 20f
cl2 code2 0 20f
cl3 code3 0 20f
cld done 0 20f
.ic v(xdut.xosc.tankp)=0.001 v(xdut.xosc.tankn)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xosc.tankp) v(xdut.xosc.tankn) v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(xdut.clkcomp) v(enpin) v(xdut.xosc.xcore.tail) v(vdd) i(vdd) v(xdut.comp) v(xdut.xosc.xcore.xbank.sp0) v(xdut.xosc.xcore.xbank.sn0)
save @m.xdut.xosc.xcore.xdac.xmbase.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xosc.xcore.xdac.xmbase.msky130_fd_pr__pfet_01v8[vdsat]
tran 5p 300n 0 5p
let vd = v(xdut.xosc.tankp) - v(xdut.xosc.tankn)
let vout = v(outp) - v(outn)
let supply = v(vdd)
let power = -v(vdd) * i(vdd)
let tail = v(xdut.xosc.xcore.tail)
let dac_vsd = abs(@m.xdut.xosc.xcore.xdac.xmbase.msky130_fd_pr__pfet_01v8[vds])
let dac_vdsat = abs(@m.xdut.xosc.xcore.xdac.xmbase.msky130_fd_pr__pfet_01v8[vdsat])
let clk = v(xdut.clkcomp)
let en = v(enpin)
let done = v(done)
let comp = v(xdut.comp)
let c0 = v(code0)
let c1 = v(code1)
let c2 = v(code2)
let c3 = v(code3)
let bank_p = v(xdut.xosc.xcore.xbank.sp0)
let bank_n = v(xdut.xosc.xcore.xbank.sn0)
wrdata calibrate.txt vd vout supply power tail dac_vsd dac_vdsat clk en done comp c0 c1 c2 c3 bank_p bank_n
.endc
.end
