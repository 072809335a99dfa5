* feltank top level
.subckt feltank vdd vss iref amp_ref cal_clk en band0 band1 band2 band3 outp outn code0 code1 code2 code3 done
xsar cal_clk en comp code0 code1 code2 code3 half done clkcomp vdd vss sar_cal
xosc vdd vss iref amp_ref clkcomp en band0 band1 band2 band3 code0 code1 code2 code3 half outp outn comp oscillator
.ends
