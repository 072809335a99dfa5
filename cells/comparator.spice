* StrongARM latch with NOR SR latch, evaluating while clk is low
.subckt comparator det rep clk comp vdd vss

* CLOCK INVERSION
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the tail, four precharge gates and the dummies
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
xtail tail clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 0.1 V drop at the pair's peak current

* INPUT PAIR
* Polarity: comp = 1 when rep is above det, which is the tank swing above the reference.
xinr drainr rep tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; lvt conducts at 0.55 V at ss_cold, W*L = 4 um2 for offset
xind draind det tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* KICKBACK CANCELLATION
* Each input also drives a dummy whose channel vanishes as the input device's channel forms, so the gate charge drawn at the start of evaluation is returned from the same input.
xdummyr clkb rep clkb vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.5 ad=1.54 as=1.54 pd=11.18 ps=11.18 ; two thirds of the input device: full channel against a saturated one
xdummyd clkb det clkb vss sky130_fd_pr__nfet_01v8_lvt w=5.3 l=0.5 ad=1.54 as=1.54 pd=11.18 ps=11.18

* REGENERATION
xlnr outr outd drainr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, so the pair's drain capacitance dominates
xlnd outd outr draind vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpr outr outd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpd outd outr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PRECHARGE
xpor outr clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpod outd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpdr drainr clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; clears the pair's drains so no decision carries over
xpdd draind clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* OUTPUT INVERTERS
* Matched inverters isolate the latch outputs from the SR latch, whose input capacitance depends on its state.
xivpr setr outr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivnr setr outr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xivpd setd outd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivnd setd outd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SR LATCH
xsrp1 srq setd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp2 comp compb srq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn1 comp setd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsrn2 comp compb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsrp3 srqb setr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrp4 compb comp srqb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrn3 compb setr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsrn4 compb comp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* WIRE ESTIMATES
cwclkb clkb vss 2f
cwtail tail vss 1f
cwdrainr drainr vss 1f
cwdraind draind vss 1f
cwoutr outr vss 1.5f
cwoutd outd vss 1.5f
cwsetr setr vss 1f
cwsetd setd vss 1f
cwcompb compb vss 1f
cwcomp comp vss 3f
.ends
