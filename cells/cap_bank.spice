* 4-bit switched MIM bank
.subckt cap_bank tankp tankn band0 band1 band2 band3 vdd vss

* FIXED PART
* sets code 0 at 2.642 GHz at ss_hot and code 15 at 2.175 GHz at ff_cold on the drawn core with
* its wiring and tank lines, inside 2.6 to 2.2 GHz; two halves turned opposite ways load tankp
* and tankn alike
xcfixp tankp tankn sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4
xcfixn tankn tankp sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4

* BITS
* Bit k has one MIM a side of 2^k times the capacitance of bit 0 (10 x 10 um, 76 fF of
* differential step at tt on the drawn bank) and a switch of 45 x 2^k um. Bit 0's switch is
* 63 um: at 45 um the drawn bank's unit Q at ss_hot was 15.9 with its wiring in, and at 63 um
* it is 34.5 / 21.2 / 58.4 at tt / ss_hot / ff_cold at 2.55 GHz. The long NMOS across each
* MIM keeps an off node at the tank's DC level, so it moves with the tank's common mode at
* enable and never rises above the tank's own peak. It is cut when the bit is on, so it takes
* no current then.

* BIT 0
xc0p tankp sp0 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xc0n tankn sn0 sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xs0 sp0 band0 sn0 vss sky130_fd_pr__nfet_01v8 w=63.03 l=0.15 nf=11 ad=11.23 as=11.23 pd=72.68 ps=72.68
xd0p sp0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0n sn0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr0p tankp bandb0 sp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr0n tankn bandb0 sn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi0p bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi0n bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 1
xc1p tankp sp1 sky130_fd_pr__cap_mim_m3_1 w=14.22 l=14.22
xc1n tankn sn1 sky130_fd_pr__cap_mim_m3_1 w=14.22 l=14.22
xs1 sp1 band1 sn1 vss sky130_fd_pr__nfet_01v8 w=90 l=0.15 nf=15 ad=15.72 as=15.72 pd=101.24 ps=101.24
xd1p sp1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n sn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1p tankp bandb1 sp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1n tankn bandb1 sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 2
xc2p tankp sp2 sky130_fd_pr__cap_mim_m3_1 w=20.19 l=20.19
xc2n tankn sn2 sky130_fd_pr__cap_mim_m3_1 w=20.19 l=20.19
xs2 sp2 band2 sn2 vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=25 ad=30.74 as=30.74 pd=195.74 ps=195.74
xd2p sp2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2n sn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2p tankp bandb2 sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr2n tankn bandb2 sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIT 3
xc3p tankp sp3 sky130_fd_pr__cap_mim_m3_1 w=28.63 l=28.63
xc3n tankn sn3 sky130_fd_pr__cap_mim_m3_1 w=28.63 l=28.63
xs3 sp3 band3 sn3 vss sky130_fd_pr__nfet_01v8 w=360 l=0.15 nf=45 ad=60.56 as=60.56 pd=383.14 ps=383.14
xd3p sp3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xd3n sn3 band3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xr3p tankp bandb3 sp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr3n tankn bandb3 sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi3p bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi3n bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
