* A MOS line with a parameter that the reduction does not know
.subckt bad a g s vss
X0 a g s vss sg13_hv_nmos w=1u l=0.45u m=2
.ends bad
