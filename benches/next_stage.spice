* next stage of the clock output: a copy of the buffer's input pair, 30 fF a side
.subckt next_stage inp inn vdd vss
xm1 dn inp src vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.90 as=4.35 pd=21.2 ps=31.7
xm2 dp inn src vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.90 as=4.35 pd=21.2 ps=31.7
xrp vdd dp vss sky130_fd_pr__res_high_po w=2 l=1.84
xrn vdd dn vss sky130_fd_pr__res_high_po w=2 l=1.84
xrs src vss vss sky130_fd_pr__res_high_po w=2 l=1.84
cwp inp vss 30f
cwn inn vss 30f
.ends
