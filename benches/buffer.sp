clock buffer into its next stage, from a tank-like source at 2.0, 2.4 and 2.8 GHz
.include $ROOT/benches/next_stage.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref 0 iref {ref_current}
rref iref 0 1meg
xbias iref vdd 0 0 0 0 pbias dacbias detbias bufbias vdd 0 bias

* TANK-LIKE SOURCE
* 150 ohm a side, each node between 0.15 and 1.15 V as in the running tank
.param freq=2.4g
vtankp sourcep 0 sin(0.65 0.5 {freq})
vtankn sourcen 0 sin(0.65 0.5 {freq} 0 0 180)
rtankp sourcep tankp 150
rtankn sourcen tankn 150

* DEVICE AND LOAD
xbuffer tankp tankn outp outn bufbias vdd 0 cml_buffer
xload outp outn vdd 0 next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A reset clears the save list, so it is given again for every frequency.
foreach frequency 2.0g 2.4g 2.8g
  alterparam freq=$frequency
  reset
  save v(tankp) v(tankn) v(outp) v(outn)
  save @m.xload.xm1.msky130_fd_pr__nfet_01v8[id] @m.xload.xm2.msky130_fd_pr__nfet_01v8[id]
  tran 1p 12n 0 1p
  let tank = v(tankp) - v(tankn)
  let vout = v(outp) - v(outn)
  let common = (v(outp) + v(outn))/2
  let left = @m.xload.xm1.msky130_fd_pr__nfet_01v8[id]
  let right = @m.xload.xm2.msky130_fd_pr__nfet_01v8[id]
  wrdata buffer_$frequency tank vout common left right
end
.endc
.end
