pair: small-signal differential conductance and capacitance at 2.4 GHz with 2.9 mA of tail current
.param tail_current = 2.9m

* SUPPLY AND TAIL
* The saturated DAC is an ideal current into tail.
vsupply vdd 0 {vdd}
itail vdd tail {tail_current}

* PMOS GATE BIAS
* pbias as the bias block gives it: 25 uA into 10 kohm, with its 450 fF MIM
vbias biassource 0 0.25
rbias biassource pbias 10k
xcbias pbias 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* TANK
* The windings' 2.66 ohm close the tank at DC, as the resonator does. The choke is open at 2.4 GHz,
* so the drive sees the pair alone and the tank's loss is left out of the figure.
lchoke tankp winding 1u
rwinding winding tankn 2.66
iprobe tankn tankp dc 0 ac 1

* DEVICE
xdut tankp tankn tail pbias 0 vdd pair

.control
set num_threads=1
op
let tail_v = v(tail)
let common_v = v(tankp)
echo tail_v = $&tail_v
echo tank_common_v = $&common_v
ac lin 1 2.4g 2.4g
let admittance = 1/(v(tankp) - v(tankn))
let conductance_ms = -1e3*real(admittance)
let capacitance_ff = 1e15*imag(admittance)/(2*pi*2.4e9)
echo negative_conductance_ms = $&conductance_ms
echo capacitance_ff = $&capacitance_ff
.endc
.end
