* gate-switched PMOS tail DAC, 51 half units of 24/0.25
.subckt tail_dac tail code0 code1 code2 code3 half en bias vdd vss

* REFERENCE
* two half units carry the bias block's 120 uA (plus 8 uA a band step), so a half unit
* carries half the reference: 60 uA at band 0 and 124 uA at band 15
xmref bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* 0.8 pF against vdd: a larger decoupling capacitor holds the gate charge of a switched
* segment on the line for longer and slows each trial's settling
xcdec bias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* SEGMENTS
* 8 um fingers at L = 0.25 um: VSD - VDSAT stays above 0.1 V at the calibrated code
* at ss_hot band 15, where the tail sits near 1.35 V
xmbase tail gbase vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.25 nf=60 ad=69.6 as=71.92 pd=497.4 ps=513.98 ; 20 half units, 10 units of base
xmhalf tail ghalf vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; half step, added with the final code
xmt0 tail gt0 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.25 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xmt1 tail gt1 vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.25 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xmt2 tail gt2 vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=0.25 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
xmt3 tail gt3 vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=0.25 nf=48 ad=55.68 as=58 pd=397.92 ps=414.5

* GATE SWITCHES
* A segment's gate goes to the bias line when on and to vdd when off, so no switch
* sits in the current path. The base follows en alone.
xpbase gbase en bias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xubase gbase en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphalf ghalf onhalf bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xuhalf ghalf onhalf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt0 gt0 ont0 bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xut0 gt0 ont0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt1 gt1 ont1 bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xut1 gt1 ont1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt2 gt2 ont2 bias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xut2 gt2 ont2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt3 gt3 ont3 bias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xut3 gt3 ont3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SWITCH DRIVERS
* bit and en, as NAND and inverter
xahalfp nhalf half vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbhalfp nhalf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xahalfn nhalf half shalf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbhalfn shalf en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xihalfp onhalf nhalf vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xihalfn onhalf nhalf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat0p nt0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt0p nt0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat0n nt0 code0 st0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt0n st0 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit0p ont0 nt0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xit0n ont0 nt0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat1p nt1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt1p nt1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat1n nt1 code1 st1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt1n st1 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit1p ont1 nt1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xit1n ont1 nt1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat2p nt2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt2p nt2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat2n nt2 code2 st2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt2n st2 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit2p ont2 nt2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xit2n ont2 nt2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat3p nt3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt3p nt3 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xat3n nt3 code3 st3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbt3n st3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xit3p ont3 nt3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xit3n ont3 nt3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
