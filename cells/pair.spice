* complementary cross-coupled pair
.subckt pair tankp tankn tail pbias vss vdd

* NMOS pair, gates cross-coupled directly
* 80 um in 16 fingers: 17 mS at the start-up point at ss_cold (gm/Id near 11), with the PMOS
* a small-signal loop gain near 4.6 on a 320 ohm tank
xmn1 tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.2 as=13.2 pd=85.28 ps=85.28
xmn2 tankn tankp vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=13.2 as=13.2 pd=85.28 ps=85.28

* PMOS pair, well on tail to keep the drain junctions off vdd
* 160 um in 32 fingers: 11.6 mS and VSG near 1.0 V at the start-up point at ss_cold, so
* tail = pbias + VSG leaves the DAC saturated
xmp1 tankp gatep tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=26.4 as=26.4 pd=170.56 ps=170.56
xmp2 tankn gaten tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=32 ad=26.4 as=26.4 pd=170.56 ps=170.56

* PMOS gate coupling, about 1 pF, 6.6 times the gate's capacitance, so the gates keep 87% of the swing
xcc1 gatep tankn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 gaten tankp sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* gate bias, about 2 kohm: R_b(Cc + Cgs) near 2.3 ns, about 6% of the tank's loss
xrb1 gatep pbias vss sky130_fd_pr__res_high_po_0p69 l=3.2
xrb2 gaten pbias vss sky130_fd_pr__res_high_po_0p69 l=3.2
.ends
