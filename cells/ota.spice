* Miller OTA with offset trim
.subckt ota INP INN OUT IBIAS OST5 OST4 OST3 OST2 OST1 OST0 VDD VSS

* bias reference
XMPB IBIAS IBIAS VDD VDD sg13_hv_pmos w=8u l=1u $ 0.25 V overdrive at 10 uA, same L as the mirrors

* first stage
* The pair's n-well goes to VDD rather than to tail. When X jumps 0.7 V, stage1 can
* rise above tail for a few ns, which would forward bias the drain junction.
XMPT tail IBIAS VDD VDD sg13_hv_pmos w=64u l=1u ng=8 $ 8 x reference, 80 uA slews Cc at 130 V/us
XMP1 stage1 INP tail VDD sg13_hv_pmos w=40u l=1u ng=4 $ gm/Id near 7 for slew, 40 um2 for 1 mV Vth mismatch
XMP2 mirror INN tail VDD sg13_hv_pmos w=40u l=1u ng=4 $ matches XMP1
XMN3 mirror mirror VSS VSS sg13_hv_nmos w=20u l=2u ng=4 $ long for first-stage gain, 40 um2 for 1.5 mV mismatch
XMN4 stage1 mirror VSS VSS sg13_hv_nmos w=20u l=2u ng=4 $ matches XMN3

* second stage
XMN6 OUT stage1 VSS VSS sg13_hv_nmos w=31.5u l=0.5u ng=6 $ short L for a light stage1, W puts Vgs equal to mirror at 290 uA
XMP7 OUT IBIAS VDD VDD sg13_hv_pmos w=224u l=1u ng=28 $ 28 x reference, 290 uA slews 1.6 pF at 100 V/us
XCC comp stage1 cap_cmim w=20u l=20u $ 0.6 pF, 70 MHz unity gain with gm of XMP1
XRZ OUT comp VSS rppd w=1u l=10u $ 2.7 kOhm, zero near unity gain keeps 60 deg at fast_hot

* trim current sources
* Every weight is built from fingers of one unit device, so that the narrow-width effect
* is the same in every bit and the steps stay even. A 0.54 um finger carries about 18%
* more per um than a wide device, so the unit is 4.6 um long to keep 1 mV per code.
XMPU0 unit0 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u ng=1 $ one unit of 0.14 uA for 1 mV per code, long for the 1:70 ratio
XMPU1 unit1 IBIAS VDD VDD sg13_hv_pmos w=1.08u l=4.6u ng=2 $ two units
XMPU2 unit2 IBIAS VDD VDD sg13_hv_pmos w=2.16u l=4.6u ng=4 $ four units
XMPU3 unit3 IBIAS VDD VDD sg13_hv_pmos w=4.32u l=4.6u ng=8 $ eight units
XMPU4 unit4 IBIAS VDD VDD sg13_hv_pmos w=8.64u l=4.6u ng=16 $ sixteen units
XMPU5 unit5 IBIAS VDD VDD sg13_hv_pmos w=17.28u l=4.6u ng=32 $ thirty-two units
XMPUF unitf IBIAS VDD VDD sg13_hv_pmos w=4.86u l=4.6u ng=9 $ nine units, one balancing code 0 and eight cancelling the +4 mV that the switches inject at tt

* trim steering
* A set bit sends its weight to mirror, which raises OUT. OST5 is steered the
* other way, so it weighs -32 and the code reads as two's complement.
XMSA0 mirror OST0_B unit0 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch, 4.6 uA at most
XMSB0 stage1 OST0 unit0 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSA1 mirror OST1_B unit1 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSB1 stage1 OST1 unit1 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSA2 mirror OST2_B unit2 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSB2 stage1 OST2 unit2 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSA3 mirror OST3_B unit3 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSB3 stage1 OST3 unit3 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSA4 mirror OST4_B unit4 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSB4 stage1 OST4 unit4 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSA5 mirror OST5 unit5 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSB5 stage1 OST5_B unit5 VDD sg13_hv_pmos w=0.6u l=0.4u $ small switch
XMSF stage1 VSS unitf VDD sg13_hv_pmos w=0.6u l=0.4u $ always on, matches the other switches

* bit complements
XMIP0 OST0_B OST0 VDD VDD sg13_hv_pmos w=1u l=0.4u $ static input, minimum size
XMIN0 OST0_B OST0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ static input, minimum size
XMIP1 OST1_B OST1 VDD VDD sg13_hv_pmos w=1u l=0.4u $ static input, minimum size
XMIN1 OST1_B OST1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ static input, minimum size
XMIP2 OST2_B OST2 VDD VDD sg13_hv_pmos w=1u l=0.4u $ static input, minimum size
XMIN2 OST2_B OST2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ static input, minimum size
XMIP3 OST3_B OST3 VDD VDD sg13_hv_pmos w=1u l=0.4u $ static input, minimum size
XMIN3 OST3_B OST3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ static input, minimum size
XMIP4 OST4_B OST4 VDD VDD sg13_hv_pmos w=1u l=0.4u $ static input, minimum size
XMIN4 OST4_B OST4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ static input, minimum size
XMIP5 OST5_B OST5 VDD VDD sg13_hv_pmos w=1u l=0.4u $ static input, minimum size
XMIN5 OST5_B OST5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ static input, minimum size

.ends ota
