* 4-bit switched MIM bank
.subckt cap_bank tankp tankn band0 band1 band2 band3 vdd vss

* OFF-NODE BIAS
* off nodes sit at 0.65 vdd so the swing on them keeps every switch under 1.95 V
xrtop vdd vbank vss sky130_fd_pr__res_high_po w=1 l=100
xrbot vbank vss vss sky130_fd_pr__res_high_po w=1 l=186
xcbank vbank vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* FIXED PART
* sets code 0 at 2.72 GHz at typical, with margin for the cap and junction corners
xcfix tankp tankn sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* BIT 0
* 186 fF a side: 80 fF a differential step after the off capacitance
xc0p tankp sp0 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.8
xc0n tankn sn0 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.8
* 40 um: 20 ohm across the pair of MIMs, unit Q above 40 at 2.55 GHz
xs0 sp0 band0 sn0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
xd0p sp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0n sn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long weak pull-ups, tens of kohm, so an off unit barely loads the tank
xu0p sp0 band0 vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu0n sn0 band0 vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 1
xc1p tankp sp1 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=19.75
xc1n tankn sn1 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=19.75
xs1 sp1 band1 sn1 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.6 ps=95.2
xd1p sp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n sn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1p sp1 band1 vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu1n sn1 band1 vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 2
xc2p tankp sp2 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=39.65
xc2n tankn sn2 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=39.65
xs2 sp2 band2 sn2 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
xd2p sp2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2n sn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xu2p sp2 band2 vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2n sn2 band2 vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT 3
xc3p tankp sp3 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=79.45
xc3n tankn sn3 sky130_fd_pr__cap_mim_m3_1 w=9.2 l=79.45
xs3 sp3 band3 sn3 vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1
xd3p sp3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xd3n sn3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xu3p sp3 band3 vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3n sn3 band3 vbank vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
