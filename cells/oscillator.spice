* analog part of feltank: core, resonator, detection and clock output
.subckt oscillator vdd vss iref amp_ref clk en band0 band1 band2 band3 code0 code1 code2 code3 half outp outn comp lines=1

* INPUT BUFFERS
* band lines drive up to 0.5 pF of switch gate, en reaches four blocks
xbb0 band0 vss vss vdd vdd bnd0 sky130_fd_sc_hd__buf_2
xbb1 band1 vss vss vdd vdd bnd1 sky130_fd_sc_hd__buf_2
xbb2 band2 vss vss vdd vdd bnd2 sky130_fd_sc_hd__buf_2
xbb3 band3 vss vss vdd vdd bnd3 sky130_fd_sc_hd__buf_2
xben en vss vss vdd vdd enable sky130_fd_sc_hd__buf_2

* BLOCKS
xbias iref enable bnd0 bnd1 bnd2 bnd3 pbias dacbias detbias bufbias vdd vss bias
xcore tankp tankn code0 code1 code2 code3 half bnd0 bnd1 bnd2 bnd3 enable dacbias pbias vdd vss core
xres resp resn resonator
xlines resp resn tankp tankn tank_lines whole={lines}
xdet tankp tankn amp_ref det rep enable detbias vdd vss peak_detector
xcmp det rep clk comp vdd vss comparator
xbuf tankp tankn outp outn bufbias vdd vss cml_buffer

* wire estimates, band and enable lines across the core
cwb0 bnd0 vss 20f
cwb1 bnd1 vss 20f
cwb2 bnd2 vss 20f
cwb3 bnd3 vss 20f
cwen enable vss 40f
cwdet det vss 5f
cwrep rep vss 5f
.ends
