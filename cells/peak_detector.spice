* two-sided source-follower peak detector with replicas
.subckt peak_detector tankp tankn amp_ref det rep en ibias vdd vss

* COUPLING AND GATE BIAS
* Each tank node drives two MIM capacitors, one for the PMOS gates biased at amp_ref and one for
* the NMOS gates biased at ref0.
xcouplep gatep tankp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF, bottom plate on the tank; the gate keeps 98% of the swing
xcouplen gaten tankn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcoupletp gatetp tankp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF; the gate keeps 99% of the swing
xcoupletn gatetn tankn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xbiasp amp_ref gatep vss sky130_fd_pr__res_high_po w=0.35 l=15 ; 15 kohm, 6 ns with the coupling capacitor
xbiasn amp_ref gaten vss sky130_fd_pr__res_high_po w=0.35 l=15
xbiastp ref0 gatetp vss sky130_fd_pr__res_high_po w=0.35 l=15
xbiastn ref0 gatetn vss sky130_fd_pr__res_high_po w=0.35 l=15
xdecouple amp_ref vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 2 pF, 2 ns with the 1 kohm source

* BOTTOM FOLLOWERS
* holdb - repb follows amp_ref - dip with a gain of about 0.8.
xfollowp vss gatep holdb holdb sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; body at source
xfollown vss gaten holdb holdb sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdb holdb vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7 ; 27 fF, det - rep ripple under 1 mV
* A replica's threshold offset reaches det - rep at twice the weight of one follower's, so the
* replicas are four times as wide as the followers. At 8/0.15 (bottom) and 4/0.15 (top) they
* accounted for 0.57% and 0.76% of the detector's 1.29% trip sigma.
xreplicab vss vss repb repb sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; follower length, four times the width
xrepbhold repb vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* TOP FOLLOWERS
* rept - holdt follows amp_ref - rise, and both halves are summed with equal weight.
xfollowtp vdd gatetp holdt vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 8 rather than 4 wide for about 0.26% of trip sigma in place of 0.39%, at 2.7 fF more on each tank node
xfollowtn vdd gatetn holdt vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xholdt holdt vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xreplicat vdd ref1 rept vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; follower length, four times the width
xrepthold rept vss sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7

* REFERENCES
* ref1 - ref0 is amp_ref less 3.5 to 4.5 mV at every corner. The references run while en is low.
* Switched with en, ref0 had not settled 85 ns after enable, because it charges the top coupling
* capacitors from its 10 uA source.
xref0 vss vss ref0 ref0 sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; leaves 0.2 V above ref1 at ss_cold; at L = 0.25 DIBL took 13 mV off amp_ref
xref1 vss amp_ref ref1 ref1 sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* SUM
* det and rep are the midpoints of holdb and rept, and of repb and holdt.
* xcross carries about (k - 1) times the summing current between the replicas, where k = 15.2 is the
* replica to hold current ratio, so that each replica loses the same share of its current as its
* followers. The ss corners depend on it most. With 9 kohm in place of about 6 kohm the sinusoid and
* lopsided thresholds spread over 4.1% across the corners rather than 2.8%.
xsumholdb holdb det vss sky130_fd_pr__res_high_po w=0.35 l=40 ; 38 kohm, det - rep follows a falling swing at 24 mV/ns at ss_hot
xsumrept rept det vss sky130_fd_pr__res_high_po w=0.35 l=40
xsumrepb repb rep vss sky130_fd_pr__res_high_po w=0.35 l=40
xsumholdt holdt rep vss sky130_fd_pr__res_high_po w=0.35 l=40
xcross repb rept vss sky130_fd_pr__res_high_po w=0.35 l=5.47 ; 6.0 kohm
xfilterd det vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 ; 30 fF; equal on both outputs, so kickback lands as common mode
xfilterr rep vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

* BIAS, ALWAYS ON
xmirror ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 10 uA in; at 16/1 ref1's source keeps 80 mV above VDSAT at ss_cold
xsource0 ref0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource1 ref1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsourcen nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ENABLED CURRENTS
* Replicas carry 15.2 times the hold current, 3.8 times a follower's current density, which puts the
* threshold between 0.992 V (ss_hot) and 1.014 V (ff_cold) on sinusoids and between 0.998 V and
* 1.022 V on the lopsided swing. In the running circuit it sits 1.0% (ff_cold) to 1.7% (ss_hot)
* lower, so the ratio is set below the 4.0 that centres this bench.
* Replica switches are sized with their current, so that hold and replica switches drop alike.
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xswitchholdb switchholdb enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsourceholdb holdb ibias switchholdb vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 10 uA
xswitchrepb switchrepb enb vdd vdd sky130_fd_pr__pfet_01v8 w=30.4 l=0.15 ad=8.82 as=8.82 pd=61.38 ps=61.38
xsourcerepb repb ibias switchrepb vdd sky130_fd_pr__pfet_01v8 w=243.2 l=1 ad=70.53 as=70.53 pd=486.98 ps=486.98 ; 152 uA; its gate charge leaves ibias about 3 mV from its final level 65 ns after enable
xsinkholdt holdt nbias switchholdt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xswitchholdt switchholdt en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkrept rept nbias switchrept vss sky130_fd_pr__nfet_01v8 w=60.8 l=1 ad=17.63 as=17.63 pd=122.18 ps=122.18 ; 152 uA
xswitchrept switchrept en vss vss sky130_fd_pr__nfet_01v8 w=15.2 l=0.15 ad=4.41 as=4.41 pd=30.98 ps=30.98

* WIRE ESTIMATES
cwtankp tankp vss 13f ; wire and two coupling capacitor bottom plates
cwtankn tankn vss 13f
cwgatep gatep vss 1f
cwgaten gaten vss 1f
cwgatetp gatetp vss 1f
cwgatetn gatetn vss 1f
cwholdb holdb vss 2f
cwrepb repb vss 2f
cwholdt holdt vss 2f
cwrept rept vss 2f
cwref0 ref0 vss 2f
cwref1 ref1 vss 2f
cwdet det vss 3f
cwrep rep vss 3f
cwibias ibias vss 2f
cwnbias nbias vss 2f
cwamp amp_ref vss 2f
.ends
