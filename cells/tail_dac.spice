* gate-switched PMOS tail DAC, 51 half units of 32/0.25
.subckt tail_dac tail code0 code1 code2 code3 half en bias vdd vss

* REFERENCE
* eight half units carry the bias block's 480 uA (plus 36 uA a band step), so a half unit
* carries an eighth of it: 60 uA at band 0 and 128 uA at band 15. The reference was made
* four times stronger than two units to pull the bias line back after a gate charge lands
* on it, but with standard nfet passes the step from code 7 to 8 still took 37 ns at
* ss_hot and the line moved only 7 mV; the passes below set the settling.
xmref bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=0.25 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86
* 0.8 pF against vdd: a larger decoupling capacitor holds the gate charge of a switched
* segment on the line for longer and slows each trial's settling
xcdec bias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* SEGMENTS
* 8 um fingers at L = 0.25 um, 4 to a half unit: VSD - VDSAT stays above 0.1 V at the calibrated code
* at ss_hot band 15, where the tail sits near 1.35 V
xmbase dacout bias vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=0.25 nf=80 ad=92.8 as=95.12 pd=663.2 ps=679.78 ; 20 half units, 10 units of base, always on
xmhalf dacout ghalf vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; half step, added with the final code
xmt0 dacout gt0 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xmt1 dacout gt1 vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xmt2 dacout gt2 vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=0.25 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86
xmt3 dacout gt3 vdd vdd sky130_fd_pr__pfet_01v8 w=512 l=0.25 nf=64 ad=74.24 as=76.56 pd=530.56 ps=547.14

* GATE SWITCHES
* A segment's gate goes to the bias line when its bit is high and to vdd when low, so
* no switch sits in the segment's current path. The pass devices are low-threshold: with
* its source near 0.8 V a standard nfet has under 0.1 V of overdrive at ss_hot, and bit 3's
* gate then took 20 ns to reach the bias line.
xphalf ghalf half bias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhalf ghalf half vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt0 gt0 code0 bias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xut0 gt0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt1 gt1 code1 bias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xut1 gt1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt2 gt2 code2 bias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xut2 gt2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt3 gt3 code3 bias vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xut3 gt3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ENABLE SWITCH
* One switch cuts the whole DAC from the tail while disabled. The gates of the base and
* of code 1000 then already sit on the bias line at enable, so no gate charge lands on
* it and the current is there at once. 1000 um: about 5 ohm, 22 mV at 4.5 mA.
xien enb en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.32 as=2.48 pd=8.66 ps=17.24
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsen tail enb dacout vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200 ad=165 as=167.9 pd=1066 ps=1087.16
.ends
