* Hierarchical extraction of a cut-down core, written for the wiring tests
.subckt tgate well B A EN VSS ENB
X0 A EN B VSS sg13_hv_nmos w=4u l=0.45u
.ends

.subckt cdac
Xtgate_0 VDD out x pr VSS prb tgate
C0 x tgate_0/a_100_200# 0.50f
C1 x p2e 0.30f
C2 p2e x 0.20f
C3 out VSS 12.5f
C4 tgate_0/well x 1.2e-16
C5 x x 0.4f
C6 VCM out 0.005f
C7 sub c1b 2.0f
.ends
