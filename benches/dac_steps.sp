tail_dac: output current at every tail code, the half step, the worst code step and settling from code 7 to 8

* SUPPLY AND TAIL
* The tail sits 0.45 V under vdd, as with the pair at its lowest common mode.
vsupply vdd 0 {vdd}
vhold tail 0 {vdd - 0.45}

* REFERENCE
* the bias block's sink at band code 0
iref bias 0 480u

* CODES
* One code every 100 ns, 0 to 15 with the half step off, then code 0 with the half step on.
ven en 0 {vdd}
vcode0 code0 0 pulse(0 {vdd} 100n 0.1n 0.1n 99.9n 200n)
vcode1 code1 0 pulse(0 {vdd} 200n 0.1n 0.1n 199.9n 400n)
vcode2 code2 0 pulse(0 {vdd} 400n 0.1n 0.1n 399.9n 800n)
vcode3 code3 0 pulse(0 {vdd} 800n 0.1n 0.1n 799.9n 1600n)
vhalf half 0 pulse(0 {vdd} 1600n 0.1n 0.1n 1u 2u)

* DEVICE
xdut tail code0 code1 code2 code3 half en bias vdd 0 tail_dac

.control
set num_threads=1
tran 0.05n 1.7u
let current = i(vhold)
linearize current
let step = time[1] - time[0]

* CURRENTS
* read 2 ns before each code ends
let currents = vector(17)
let k = 0
while k < 17
  let index = floor(((k + 1)*100n - 2n)/step + 0.5)
  let currents[k] = current[index]
  let k = k + 1
end
let k = 0
while k < 16
  let i_ua = 1e6*currents[k]
  set code = "$&k"
  echo i_code{$code}_ua = $&i_ua
  let k = k + 1
end
let half_ua = 1e6*(currents[16] - currents[0])
let lsb_ua = 1e6*(currents[15] - currents[0])/15
echo half_ua = $&half_ua
echo lsb_ua = $&lsb_ua

* STEPS
* the step farthest from one LSB, over every code step
let worst = 1
let k = 1
while k < 16
  let ratio = 1e6*(currents[k] - currents[k - 1])/lsb_ua
  if abs(ratio - 1) > abs(worst - 1)
    let worst = ratio
  end
  let k = k + 1
end
echo step_worst_lsb = $&worst

* SETTLING
* the last time after the step from code 7 to 8 that the current lies 1% of the step from its end value
let error = abs(current - currents[8])/abs(currents[8] - currents[7])
let first = floor(800n/step + 0.5)
let k = floor(898n/step + 0.5)
while k > first
  if error[k] > 0.01
    break
  end
  let k = k - 1
end
let settle_ns = 1e9*(time[k] - 800n)
echo settle_ns = $&settle_ns
.endc
.end
