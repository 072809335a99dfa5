* drawn core: pair, tail DAC and switched bank
.subckt core tankp tankn code0 code1 code2 code3 half band0 band1 band2 band3 en dacbias pbias vdd vss
xpair tankp tankn tail pbias vss vdd pair
xdac tail code0 code1 code2 code3 half en dacbias vdd vss tail_dac
xbank tankp tankn band0 band1 band2 band3 vdd vss cap_bank

* WIRE ESTIMATES
* Kept here rather than in the leaf cells, whose schematics must match their layouts.
* Each goes once its block is simulated from the extracted layout.
cwpairp tankp vss 15f
cwpairn tankn vss 15f
cwpairt tail vss 20f
cwdact tail vss 60f
cwdacb dacbias vss 30f
cwbankp tankp vss 25f
cwbankn tankn vss 25f
.ends
