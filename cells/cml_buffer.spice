* CML clock buffer from the tank
.subckt cml_buffer tankp tankn outp outn bias vdd vss

* INPUT COUPLING
* 200 fF MIM passes 86 to 89% of the tank swing to the gates and loads the tank with 24 to 27 fF a side
xccp tankp inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccn tankn inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* 20 kohm at tt (17 to 23 kohm at the corners) puts the high-pass corner at 26 to 44 MHz
xrbp inp vcm vss sky130_fd_pr__res_high_po w=1 l=60.5
xrbn inn vcm vss sky130_fd_pr__res_high_po w=1 l=60.5

* INPUT COMMON MODE
* 60 kohm at tt holds vcm at 0.599 vdd at every corner, with under 1 mV of ripple on the 200 fF MIM
xrct vdd vcm vss sky130_fd_pr__res_high_po w=1 l=72.7
xrcb vcm vss vss sky130_fd_pr__res_high_po w=1 l=109.3
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PAIR AND LOADS
* 20 um at minimum length, whose next-stage copy needs 0.33 to 0.55 V differential for 99% steering
xm1 outn inp tailb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.90 as=4.35 pd=21.2 ps=31.7
xm2 outp inn tailb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.90 as=4.35 pd=21.2 ps=31.7
* 500 ohm at tt (430 to 580 ohm at the corners), with 4 to 7% less swing at 2.8 GHz than at 2.0 GHz
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2 l=1.84
xrln vdd outn vss sky130_fd_pr__res_high_po w=2 l=1.84

* TAIL
* diode at 0.87 to 0.91 V on the 100 uA bias
xmbd bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 17 times the diode, 1.34 to 1.54 mA while switching and 0.68 to 0.83 V differential peak into the
* next stage at 2.4 GHz. At ss the mirror runs in triode (0.14 V across it at ss_cold) and falls short
* of its ratio, but the ss loads are the highest, so ss still gives the largest swing.
xmt tailb bias vss vss sky130_fd_pr__nfet_01v8 w=85 l=0.5 nf=17 ad=13.05 as=13.05 pd=95.2 ps=95.2

* wire estimates
cwp outp vss 10f
cwn outn vss 10f
.ends
