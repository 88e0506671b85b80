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
* Every weight is built from repeated instances of one unit device, so that the
* narrow-width effect is the same in every bit and the steps stay even. A 0.54 um
* device carries about 16% more per um than a wide one (one-thread operating point,
* tt, l = 4.6 um), so the unit is 4.6 um long to keep 1 mV per code. The layout
* draws each unit as one finger.
* bit 0: one unit
XMPU0_0 unit0 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ the unit: 0.14 uA for 1 mV per code, long for the 1:70 ratio to the reference
* bit 1: two units
XMPU1_0 unit1 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 1 of 2
XMPU1_1 unit1 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 2 of 2
* bit 2: four units
XMPU2_0 unit2 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 1 of 4
XMPU2_1 unit2 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 2 of 4
XMPU2_2 unit2 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 3 of 4
XMPU2_3 unit2 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 4 of 4
* bit 3: eight units
XMPU3_0 unit3 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 1 of 8
XMPU3_1 unit3 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 2 of 8
XMPU3_2 unit3 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 3 of 8
XMPU3_3 unit3 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 4 of 8
XMPU3_4 unit3 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 5 of 8
XMPU3_5 unit3 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 6 of 8
XMPU3_6 unit3 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 7 of 8
XMPU3_7 unit3 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 8 of 8
* bit 4: sixteen units
XMPU4_0 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 1 of 16
XMPU4_1 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 2 of 16
XMPU4_2 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 3 of 16
XMPU4_3 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 4 of 16
XMPU4_4 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 5 of 16
XMPU4_5 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 6 of 16
XMPU4_6 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 7 of 16
XMPU4_7 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 8 of 16
XMPU4_8 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 9 of 16
XMPU4_9 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 10 of 16
XMPU4_10 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 11 of 16
XMPU4_11 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 12 of 16
XMPU4_12 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 13 of 16
XMPU4_13 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 14 of 16
XMPU4_14 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 15 of 16
XMPU4_15 unit4 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 16 of 16
* bit 5: thirty-two units
XMPU5_0 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 1 of 32
XMPU5_1 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 2 of 32
XMPU5_2 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 3 of 32
XMPU5_3 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 4 of 32
XMPU5_4 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 5 of 32
XMPU5_5 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 6 of 32
XMPU5_6 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 7 of 32
XMPU5_7 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 8 of 32
XMPU5_8 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 9 of 32
XMPU5_9 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 10 of 32
XMPU5_10 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 11 of 32
XMPU5_11 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 12 of 32
XMPU5_12 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 13 of 32
XMPU5_13 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 14 of 32
XMPU5_14 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 15 of 32
XMPU5_15 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 16 of 32
XMPU5_16 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 17 of 32
XMPU5_17 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 18 of 32
XMPU5_18 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 19 of 32
XMPU5_19 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 20 of 32
XMPU5_20 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 21 of 32
XMPU5_21 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 22 of 32
XMPU5_22 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 23 of 32
XMPU5_23 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 24 of 32
XMPU5_24 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 25 of 32
XMPU5_25 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 26 of 32
XMPU5_26 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 27 of 32
XMPU5_27 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 28 of 32
XMPU5_28 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 29 of 32
XMPU5_29 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 30 of 32
XMPU5_30 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 31 of 32
XMPU5_31 unit5 IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 32 of 32
* fixed source: nine units, one balancing code 0 and eight cancelling the +4 mV that the switches inject at tt
XMPUF_0 unitf IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 1 of 9
XMPUF_1 unitf IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 2 of 9
XMPUF_2 unitf IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 3 of 9
XMPUF_3 unitf IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 4 of 9
XMPUF_4 unitf IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 5 of 9
XMPUF_5 unitf IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 6 of 9
XMPUF_6 unitf IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 7 of 9
XMPUF_7 unitf IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 8 of 9
XMPUF_8 unitf IBIAS VDD VDD sg13_hv_pmos w=0.54u l=4.6u $ unit 9 of 9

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
