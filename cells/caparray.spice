* Inistep capacitor array
* Written by cells/caparray.py from its unit list; edit the script, not this file.

.subckt caparray X OUT C1A C1B T0 T1 T2 T3 M0 VSS

* C1, top plates on the X side
XC1U00 C1B C1A cap_cmim w=6.61u l=6.61u $ 66.6 fF, so C1 = C2 = 1.066 pF and one 2.13 fF cap is 0.2%
XC1U01 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U02 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U03 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U04 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U05 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U06 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U07 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U08 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U09 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U10 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U11 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U12 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U13 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U14 C1B C1A cap_cmim w=6.61u l=6.61u
XC1U15 C1B C1A cap_cmim w=6.61u l=6.61u

* C2 in feedback
XC2U00 X OUT cap_cmim w=6.61u l=6.61u $ same unit as C1, interleaved in common centroid
XC2U01 X OUT cap_cmim w=6.61u l=6.61u
XC2U02 X OUT cap_cmim w=6.61u l=6.61u
XC2U03 X OUT cap_cmim w=6.61u l=6.61u
XC2U04 X OUT cap_cmim w=6.61u l=6.61u
XC2U05 X OUT cap_cmim w=6.61u l=6.61u
XC2U06 X OUT cap_cmim w=6.61u l=6.61u
XC2U07 X OUT cap_cmim w=6.61u l=6.61u
XC2U08 X OUT cap_cmim w=6.61u l=6.61u
XC2U09 X OUT cap_cmim w=6.61u l=6.61u
XC2U10 X OUT cap_cmim w=6.61u l=6.61u
XC2U11 X OUT cap_cmim w=6.61u l=6.61u
XC2U12 X OUT cap_cmim w=6.61u l=6.61u
XC2U13 X OUT cap_cmim w=6.61u l=6.61u
XC2U14 X OUT cap_cmim w=6.61u l=6.61u
XC2U15 X OUT cap_cmim w=6.61u l=6.61u

* Ratio trim on C2
* Sides are whole multiples of 10 nm, so the PCell's centred Vmim stays on the 5 nm grid.
XCT0A X M0 cap_cmim w=1.77u l=1.77u $ 5.0 fF pair is 0.1% with the 12.4 fF of the open reset switch on M0
XCT0B M0 T0 cap_cmim w=1.77u l=1.77u $ second half of the 0.1% pair
XCT1 X T1 cap_cmim w=1.14u l=1.15u $ 0.2%, the smallest cap that MIM.f (1.30 um2) allows
XCT2 X T2 cap_cmim w=1.63u l=1.63u $ 0.4%
XCT3 X T3 cap_cmim w=2.33u l=2.33u $ 0.8%, switched on at trim code 0

* Replica of the 0.8% step on C1
* The couplings from C1A to X and from C1B to OUT weigh like C2 in the charge share, so the replica also carries their 7.5 fF.
XCR C1B C1A cap_cmim w=3.3u l=3.3u $ XCT3 plus 7.5 fF, so code 0 keeps C1 equal to C2 in the charge share

* Dummy ring around the 4 by 8 array
XCD00 VSS VSS cap_cmim w=6.61u l=6.61u $ edge units for etch uniformity, both plates grounded
XCD01 VSS VSS cap_cmim w=6.61u l=6.61u
XCD02 VSS VSS cap_cmim w=6.61u l=6.61u
XCD03 VSS VSS cap_cmim w=6.61u l=6.61u
XCD04 VSS VSS cap_cmim w=6.61u l=6.61u
XCD05 VSS VSS cap_cmim w=6.61u l=6.61u
XCD06 VSS VSS cap_cmim w=6.61u l=6.61u
XCD07 VSS VSS cap_cmim w=6.61u l=6.61u
XCD08 VSS VSS cap_cmim w=6.61u l=6.61u
XCD09 VSS VSS cap_cmim w=6.61u l=6.61u
XCD10 VSS VSS cap_cmim w=6.61u l=6.61u
XCD11 VSS VSS cap_cmim w=6.61u l=6.61u
XCD12 VSS VSS cap_cmim w=6.61u l=6.61u
XCD13 VSS VSS cap_cmim w=6.61u l=6.61u
XCD14 VSS VSS cap_cmim w=6.61u l=6.61u
XCD15 VSS VSS cap_cmim w=6.61u l=6.61u
XCD16 VSS VSS cap_cmim w=6.61u l=6.61u
XCD17 VSS VSS cap_cmim w=6.61u l=6.61u
XCD18 VSS VSS cap_cmim w=6.61u l=6.61u
XCD19 VSS VSS cap_cmim w=6.61u l=6.61u
XCD20 VSS VSS cap_cmim w=6.61u l=6.61u
XCD21 VSS VSS cap_cmim w=6.61u l=6.61u
XCD22 VSS VSS cap_cmim w=6.61u l=6.61u
XCD23 VSS VSS cap_cmim w=6.61u l=6.61u
XCD24 VSS VSS cap_cmim w=6.61u l=6.61u
XCD25 VSS VSS cap_cmim w=6.61u l=6.61u
XCD26 VSS VSS cap_cmim w=6.61u l=6.61u
XCD27 VSS VSS cap_cmim w=6.61u l=6.61u

.ends caparray
