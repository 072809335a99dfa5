* bias lines from the 100 uA reference
.subckt bias iref en band0 band1 band2 band3 pbias dacbias detbias bufbias vdd vss

* REFERENCE DIODE
* 20/1 um: VGS near 0.75 V at 100 uA, long for mirror matching
xmin iref iref vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.90 as=4.35 pd=21.2 ps=31.7
xcin iref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* TAIL DAC REFERENCE
* 480 uA plus 36 uA a band step, so the DAC's unit follows the tank's loss from band 0 to
* band 15 (2.1 times the current at band 15). At 32 uA a step every band ended on the same
* code at tt, but band 15 at ff, 1.7 V and 100 C ended on code 15; at 36 uA it ends on 13.
* It runs while disabled too, so the DAC's bias line is settled at enable.
xmdac dacbias iref vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xmband0 sband0 iref vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=1 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.56
xsband0 dacbias band0 sband0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmband1 sband1 iref vss vss sky130_fd_pr__nfet_01v8 w=14.4 l=1 nf=4 ad=2.09 as=3.13 pd=15.56 ps=23.34
xsband1 dacbias band1 sband1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmband2 sband2 iref vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=1 nf=8 ad=4.18 as=5.22 pd=31.12 ps=38.9
xsband2 dacbias band2 sband2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmband3 sband3 iref vss vss sky130_fd_pr__nfet_01v8 w=57.6 l=1 nf=16 ad=8.35 as=9.40 pd=62.24 ps=70.02
xsband3 dacbias band3 sband3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* OTHER SINKS
* detector, 10 uA
xmdet detbias iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS mirror feed, 50 uA
xmpf pmir iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.90 pd=10.6 ps=21.2

* PMOS SOURCES
xmpd pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.90 pd=10.6 ps=21.2
* pbias, 100 uA into 2.7 kohm: 0.27 V keeps tail = pbias + VSG low enough for the DAC at
* 1.7 V. At enable the tank's common mode rises by about 0.45 V and pushes the PMOS gates up
* through their coupling capacitors; the low resistance and 1.8 pF hold pbias under 0.53 V
* at ss_cold and bring it back within about 10 ns (0.76 V and 20 ns with 25 uA and 0.45 pF).
xmpb pbias pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.90 as=4.35 pd=21.2 ps=31.7
xrpb pbias vss vss sky130_fd_pr__res_high_po w=1 l=8.5
xcpb pbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* buffer bias, 100 uA, cut when disabled
xmbb bsw pmir vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.90 as=4.35 pd=21.2 ps=31.7
xsbb bufbias enb bsw vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ENABLE
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwd dacbias vss 20f
cwe detbias vss 20f
cwb bufbias vss 20f
cwp pbias vss 20f
.ends
