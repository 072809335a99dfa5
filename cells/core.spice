* drawn core: pair, tail DAC and switched bank at the resonator's ports
.subckt core tankp tankn code0 code1 code2 code3 half band0 band1 band2 band3 en dacbias pbias vdd vss
xpair tankp tankn tail pbias vss vdd pair
xdac tail code0 code1 code2 code3 half en dacbias vdd vss tail_dac
xbank tankp tankn band0 band1 band2 band3 vdd vss cap_bank
.ends
