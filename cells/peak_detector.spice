* source-follower peak detector with replica
.subckt peak_detector tankp tankn amp_ref det rep en ibias vdd vss

* COUPLING AND GATE BIAS
xcouplep gatep tankp sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF, bottom plate on the tank; the gate keeps 98% of the swing
xcouplen gaten tankn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xbiasp amp_ref gatep vss sky130_fd_pr__res_high_po w=0.35 l=15 ; 15 kohm, 6 ns with the coupling capacitor and 1% of the tank conductance
xbiasn amp_ref gaten vss sky130_fd_pr__res_high_po w=0.35 l=15
xdecouple amp_ref vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; 2 pF, 2 ns with the 1 kohm source

* FOLLOWERS
xfollowp vss gatep hold hold sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; body at source so hold follows the gate one for one; about 7 fF on the tank
xfollown vss gaten hold hold sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold hold vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 ; 60 fF

* REPLICA
* The replica has a follower's full width and about 3.8 times the followers' current, so its density matches their peak.
* A fifth-width replica at L = 0.15 um would carry 15 mV of threshold mismatch.
xreplica vss vss replica replica sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same device as a follower
xreplicahold replica vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 ; matches the hold node

* RIPPLE FILTERS
* Equal filters on both outputs cut the hold node's ripple and let the comparator's kickback land as common mode.
xfilterd hold det vss sky130_fd_pr__res_high_po w=0.35 l=6.5 ; 7 kohm
xfilterdc det vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 ; 70 fF, 0.5 ns
xfilterr replica rep vss sky130_fd_pr__res_high_po w=0.35 l=6.5
xfilterrc rep vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75

* BIAS MIRROR
xmirror ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA in, long for matching
xsourcef hold ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, sets how fast hold rises
xsourcer replica ibias vdd vdd sky130_fd_pr__pfet_01v8 w=15.1 l=1 ad=4.38 as=4.38 pd=30.78 ps=30.78 ; 38 uA, centres the threshold between 0 C and 100 C
xenable ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; pulls the mirror off while en is low

* WIRE ESTIMATES
cwtankp tankp vss 8f ; wire and coupling capacitor bottom plate
cwtankn tankn vss 8f
cwgatep gatep vss 1f
cwgaten gaten vss 1f
cwhold hold vss 2f
cwreplica replica vss 2f
cwdet det vss 3f
cwrep rep vss 3f
cwibias ibias vss 2f
cwamp amp_ref vss 2f
.ends
