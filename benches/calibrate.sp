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
ven ensrc 0 pwl(0 0 1n 0 1.2n {vdd})
ren ensrc enpin 1k
vb0 b0src 0 {vdd*(band_code - 2*floor(band_code/2))}
vb1 b1src 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vb2 b2src 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
vb3 b3src 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}
rb0 b0src b0 1k
rb1 b1src b1 1k
rb2 b2src b2 1k
rb3 b3src b3 1k
* read back by the post script, which refuses a code outside 0 to 15
vband band 0 {band_code}

* DUT AND LOADS
xdut vdd 0 irefp amp_ref cal_clk enpin b0 b1 b2 b3 outp outn code0 code1 code2 code3 done feltank
xload outp outn vdd 0 next_stage
cl0 code0 0 20f
cl1 code1 0 20f
cl2 code2 0 20f
cl3 code3 0 20f
cld done 0 20f

* START KICK
* 2.5 fC into the tank as en rises, about 1 mV differential on the mid-band tank at ss
.param kick=2.5f
ikick xdut.xosc.tankn xdut.xosc.tankp pulse(0 {kick/10p} 1.1n 1p 1p 10p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(band) v(xdut.xosc.tankp) v(xdut.xosc.tankn) v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(xdut.half)
save v(xdut.clkcomp) v(enpin) v(xdut.xosc.xcore.tail) v(vdd) i(vdd) v(xdut.comp) v(xdut.xosc.det) v(xdut.xosc.rep)
save v(xdut.xosc.xcore.xbank_sp0) v(xdut.xosc.xcore.xbank_sn0) v(xdut.xosc.xcore.xbank_sp1) v(xdut.xosc.xcore.xbank_sn1)
save v(xdut.xosc.xcore.xbank_sp2) v(xdut.xosc.xcore.xbank_sn2) v(xdut.xosc.xcore.xbank_sp3) v(xdut.xosc.xcore.xbank_sn3)
save @m.xdut.xosc.xcore.xdac_xmbase.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xosc.xcore.xdac_xmbase.msky130_fd_pr__pfet_01v8[vdsat]
tran 5p 300n 0 5p
let vd = v(xdut.xosc.tankp) - v(xdut.xosc.tankn)
let vout = v(outp) - v(outn)
let supply = v(vdd)
let power = -v(vdd) * i(vdd)
let tail = v(xdut.xosc.xcore.tail)
let dac_vsd = abs(@m.xdut.xosc.xcore.xdac_xmbase.msky130_fd_pr__pfet_01v8[vds])
let dac_vdsat = abs(@m.xdut.xosc.xcore.xdac_xmbase.msky130_fd_pr__pfet_01v8[vdsat])
let clk = v(xdut.clkcomp)
let en = v(enpin)
let done = v(done)
let comp = v(xdut.comp)
let det_rep = v(xdut.xosc.det) - v(xdut.xosc.rep)
let c0 = v(code0)
let c1 = v(code1)
let c2 = v(code2)
let c3 = v(code3)
let half_step = v(xdut.half)
let band = v(band)
let bank_p0 = v(xdut.xosc.xcore.xbank_sp0)
let bank_n0 = v(xdut.xosc.xcore.xbank_sn0)
let bank_p1 = v(xdut.xosc.xcore.xbank_sp1)
let bank_n1 = v(xdut.xosc.xcore.xbank_sn1)
let bank_p2 = v(xdut.xosc.xcore.xbank_sp2)
let bank_n2 = v(xdut.xosc.xcore.xbank_sn2)
let bank_p3 = v(xdut.xosc.xcore.xbank_sp3)
let bank_n3 = v(xdut.xosc.xcore.xbank_sn3)
wrdata calibrate.txt vd vout supply power tail dac_vsd dac_vdsat clk en done comp det_rep c0 c1 c2 c3 half_step band bank_p0 bank_n0 bank_p1 bank_n1 bank_p2 bank_n2 bank_p3 bank_n3
.endc
.end
