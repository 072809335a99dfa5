* series-connected two-port transformer, lumped
.subckt resonator tankp tankn
* windings 0.53 nH, Q 6 at 2.4 GHz and 27 C; met5 temperature coefficients
lprim tankp mid 0.53n
rprim mid center 1.33 tc1=3.5e-3 tc2=-7.5e-7
lsec center mid2 0.53n
rsec mid2 tankn 1.33 tc1=3.5e-3 tc2=-7.5e-7
* aiding: both dots on the tankp side of each winding
kpair lprim lsec 0.9
.ends
