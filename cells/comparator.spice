* StrongARM latch with NOR SR latch, evaluating while clk is low
.subckt comparator det rep clk comp vdd vss

* CLOCK INVERSION
xclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the tail, four precharge gates and the dummies
xclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
xtail tail clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 mV resolved within 2.9 ns at 0.55 V at ss_cold with the 20/1 pair

* INPUT PAIR
* Polarity: comp = 1 when rep is above det, which is the tank swing above the reference.
xinr drainr rep tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.80 as=5.80 pd=40.58 ps=40.58 ; 20 um2 for 1.5 mV offset sigma at tt (3.9 mV at 8/0.5); nfet_01v8 missed 8 ns at 0.55 V at ss_cold
xind draind det tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.80 as=5.80 pd=40.58 ps=40.58

* KICKBACK CANCELLATION
* Each input also drives a dummy whose channel vanishes as the input device's channel forms, so the gate charge drawn at the start of evaluation is returned from the same input.
* The dummy's charge lands before the pair's channel forms, so a dummy's threshold error reaches the offset at 0.4 of its size and the input device's at 0.6.
xdummyr clkb rep clkb vss sky130_fd_pr__nfet_01v8_lvt w=13.3 l=1 ad=3.86 as=3.86 pd=27.18 ps=27.18 ; two thirds of the input device: full channel against a saturated one; moves det - rep before a decision by under 0.4 mV
xdummyd clkb det clkb vss sky130_fd_pr__nfet_01v8_lvt w=13.3 l=1 ad=3.86 as=3.86 pd=27.18 ps=27.18

* REGENERATION
xlnr outr outd drainr vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 0.5 mV of the offset at the input; 2.7 mV at 1/0.15, where the kit scales its mismatch up
xlnd outd outr draind vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlpr outr outd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.3 mV of the offset at the input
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
