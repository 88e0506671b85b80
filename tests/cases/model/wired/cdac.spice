* Core netlist with extracted wiring, cut down for the wiring tests
.subckt cdac CLK VCM VOUT VDD VSS
XOTA VCM x out VDD VSS ota
CP0 x VSS 2.500f
CP1 x p2e 0.300f
CP2 c1b x 0.120f
CP3 VCM out 1.000f
CP4 VDD VSS 25.000f
.ends cdac
