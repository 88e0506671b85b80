Inistep X and OUT in phase 2
* The open reset switch across C2 adds capacitance from X to OUT that the array alone does not show,
* so C2 is taken from the current into X when OUT is driven.
* The OTA output is held apart from OUT. Driven from OUT, its Miller capacitor would swing the first
* stage and couple through the input pair into X, which never happens while the loop is closed.
* This leaves out 0.2 fF of the OTA wiring from INN to OUT.

* Models and extracted cells of the corner and sample
.include run.inc

.param vcm=0.9 vrefh=1.4 vrefl=0.4

* AC drives of X and OUT, supplies and references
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

* C1 between OUT and X, the sampling and reset switches open
XSO c1a out vdd 0 vdd 0 tgate
XSX c1b x vdd 0 vdd 0 tgate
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

* X driven, all the capacitance on X
alter @vx[acmag]=1
ac lin 1 1e6 1e6
let cap_x = -imag(i(vx)) / (2 * pi * 1e6)
print cap_x

* OUT driven, C1 and C2 from OUT to X
alter @vx[acmag]=0
alter @vout[acmag]=1
ac lin 1 1e6 1e6
let cap_share = imag(i(vx)) / (2 * pi * 1e6)
print cap_share
.endc
.end
