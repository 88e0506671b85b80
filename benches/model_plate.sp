Inistep plate B of C1 in its share phase
* In phase 1 plate B of C1 sits on VCM while X sits at VCM plus the OTA offset, and in phase 2 the two
* join. Every capacitance of plate B but the one to OUT, through C1 and plate A, then carries offset
* charge into the share, so the converter's output moves more than the OTA's offset per offset code.
* Plate B is driven here with both of its switches open, plate A on OUT, and X and OUT at AC ground.

* Models and extracted cells of the corner and sample
.include run.inc

.param vcm=0.9 vrefh=1.4 vrefl=0.4

* AC drives of plate B, X and OUT, supplies and references; X and OUT stay at AC ground
VB c1b 0 dc {vcm} ac 0
VX x 0 dc {vcm} ac 0
VOUT out 0 dc {vcm} ac 0
VVCM vcm 0 {vcm}
VREFH vrefh 0 {vrefh}
VREFL vrefl 0 {vrefl}
VVDD vdd 0 {vdd}
IBIAS ibias 0 10u

* Array and OTA, the OTA output held at VCM
XCAP x out c1a c1b t0 t1 t2 t3 m0 0 caparray
XOTA vcm x outota ibias 0 0 0 0 0 0 vdd 0 ota
VOTA outota 0 {vcm}

* Plate A on OUT; plate B's switches to X and to VCM open, as are the sampling and reset switches
XSO c1a out vdd 0 vdd 0 tgate
XSX c1b x 0 vdd vdd 0 tgate
XSH c1a vrefh 0 vdd vdd 0 tgate
XSL c1a vrefl 0 vdd vdd 0 tgate
XSC c1b vcm 0 vdd vdd 0 tgate
XSR x out 0 vdd vdd 0 tgate
XSM m0 vcm 0 vdd vdd 0 tgate

* Ratio code 0: T3 on OUT, the others on VCM
XST0C t0 vcm vdd 0 vdd 0 tgate
XST0O t0 out 0 vdd vdd 0 tgate
XST1C t1 vcm vdd 0 vdd 0 tgate
XST1O t1 out 0 vdd vdd 0 tgate
XST2C t2 vcm vdd 0 vdd 0 tgate
XST2O t2 out 0 vdd vdd 0 tgate
XST3O t3 out vdd 0 vdd 0 tgate
XST3C t3 vcm 0 vdd vdd 0 tgate

* Wiring of the drawn core on these nets, none with the schematic core
.include wires.inc
.option rshunt=1e12

.control
set num_threads=1
set numdgt=10

* Plate B driven, all of its capacitance
alter @vb[acmag]=1
ac lin 1 1e6 1e6
let cap_b = -imag(i(vb)) / (2 * pi * 1e6)
print cap_b

* OUT driven, C1 and the couplings from OUT to plate B
alter @vb[acmag]=0
alter @vout[acmag]=1
ac lin 1 1e6 1e6
let cap_bo = imag(i(vb)) / (2 * pi * 1e6)
print cap_bo
.endc
.end
