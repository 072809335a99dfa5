* CML clock buffer from the tank
.subckt cml_buffer tankp tankn outp outn bias vdd vss

* INPUT COUPLING
* 200 fF MIM against about 25 fF of gate: 11% of the swing lost, 8% of the tank budget
xccp tankp inp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccn tankn inn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* 20 kohm to about 1.1 V: 4 ns corner, far below the band
xrbp inp vcm vss sky130_fd_pr__res_high_po w=1 l=60.5
xrbn inn vcm vss sky130_fd_pr__res_high_po w=1 l=60.5

* INPUT COMMON MODE
* 0.6 vdd from a 60 kohm divider
xrct vdd vcm vss sky130_fd_pr__res_high_po w=1 l=72.7
xrcb vcm vss vss sky130_fd_pr__res_high_po w=1 l=109.3
xccm vcm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PAIR AND LOADS
* 20 um at minimum length, for a small load on the coupling capacitors
xm1 outn inp tailb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.90 as=4.35 pd=21.2 ps=31.7
xm2 outp inn tailb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.90 as=4.35 pd=21.2 ps=31.7
* 500 ohm: 0.6 V a side fully switched, 40 ps with the load
xrlp vdd outp vss sky130_fd_pr__res_high_po w=2 l=1.84
xrln vdd outn vss sky130_fd_pr__res_high_po w=2 l=1.84

* TAIL
* 12 times the 100 uA bias
xmbd bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt tailb bias vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.70 as=10.15 pd=63.5 ps=74.0

* wire estimates
cwp outp vss 10f
cwn outn vss 10f
.ends
