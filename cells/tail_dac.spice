* binary-weighted PMOS tail current DAC
.subckt tail_dac tail code0 code1 code2 code3 band0 band1 band2 band3 en bias vdd vss

* REFERENCE
* 10 um carries the 100 uA from the bias block: 10 uA an um at VSG near 1.2 V, VDSAT near 0.25 V
xmref bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=1.45 as=2.90 pd=10.6 ps=21.2
xcdec bias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* SEGMENTS
* 1 um a 10 uA unit at L = 0.25 um; switches as wide as their mirrors, 40 mV at full current
* base: 1400 uA
xmbase d_base bias vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.25 nf=28 ad=20.30 as=21.75 pd=148.1 ps=158.7
xsbase tail enb d_base vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.30 as=21.75 pd=148.1 ps=158.7
* b0: 90 uA
xmb0 d_b0 bias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=2 ad=1.30 as=2.61 pd=9.6 ps=19.2
xsb0 tail g_b0 d_b0 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.30 as=2.61 pd=9.6 ps=19.2
* b1: 180 uA
xmb1 d_b1 bias vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.25 nf=4 ad=2.61 as=3.91 pd=19.2 ps=28.7
xsb1 tail g_b1 d_b1 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.91 pd=19.2 ps=28.7
* b2: 360 uA
xmb2 d_b2 bias vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.25 nf=7 ad=4.47 as=5.97 pd=32.6 ps=43.5
xsb2 tail g_b2 d_b2 vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=7 ad=4.47 as=5.97 pd=32.6 ps=43.5
* b3: 720 uA
xmb3 d_b3 bias vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.25 nf=14 ad=10.44 as=11.93 pd=76.1 ps=86.9
xsb3 tail g_b3 d_b3 vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=14 ad=10.44 as=11.93 pd=76.1 ps=86.9
* t0: 160 uA
xmt0 d_t0 bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=3 ad=1.55 as=3.09 pd=11.2 ps=22.5
xst0 tail g_t0 d_t0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=3 ad=1.55 as=3.09 pd=11.2 ps=22.5
* t1: 320 uA
xmt1 d_t1 bias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=6 ad=4.64 as=6.19 pd=33.7 ps=45.0
xst1 tail g_t1 d_t1 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=6 ad=4.64 as=6.19 pd=33.7 ps=45.0
* t2: 640 uA
xmt2 d_t2 bias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=13 ad=8.57 as=9.99 pd=62.6 ps=73.0
xst2 tail g_t2 d_t2 vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=13 ad=8.57 as=9.99 pd=62.6 ps=73.0
* t3: 1280 uA
xmt3 d_t3 bias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=0.25 nf=26 ad=18.56 as=19.99 pd=135.5 ps=146.0
xst3 tail g_t3 d_t3 vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=26 ad=18.56 as=19.99 pd=135.5 ps=146.0

* SWITCH DRIVERS
* NAND of bit and en drives each switch gate low
xienp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xienn enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb0a g_b0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb0b g_b0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnb0a g_b0 band0 x_b0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnb0b x_b0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb1a g_b1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb1b g_b1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnb1a g_b1 band1 x_b1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnb1b x_b1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb2a g_b2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb2b g_b2 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnb2a g_b2 band2 x_b2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnb2b x_b2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb3a g_b3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpb3b g_b3 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnb3a g_b3 band3 x_b3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnb3b x_b3 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpt0a g_t0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpt0b g_t0 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnt0a g_t0 code0 x_t0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnt0b x_t0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpt1a g_t1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpt1b g_t1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnt1a g_t1 code1 x_t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnt1b x_t1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpt2a g_t2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpt2b g_t2 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnt2a g_t2 code2 x_t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnt2b x_t2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpt3a g_t3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xpt3b g_t3 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnt3a g_t3 code3 x_t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
xnt3b x_t3 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends
