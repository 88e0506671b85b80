* Inistep whole-DAC bench circuit

* KLU solves the whole DAC's matrix about a fifth faster than the default solver, and the held
* output of one conversion at fast_hot came out within 1 uV of it. No deck that includes this
* file runs .noise, which KLU breaks in this ngspice.
.option klu

* Supplies, ramped so that the operating point is the unpowered one
VVDD vdd 0 pwl(0 0 20n {vdd})
VDVDD dvdd 0 pwl(0 0 20n {dvdd})

* References through the chip's distribution
VREFH refh 0 pwl(0 0 20n 1.4)
RREFH refh vrefh 50
CREFH vrefh 0 20p
VREFL refl 0 pwl(0 0 20n 0.4)
RREFL refl vrefl 50
CREFL vrefl 0 20p
VVCM cm 0 pwl(0 0 20n 0.9)
RVCM cm vcm 50
CVCM vcm 0 20p
IBIAS ibias 0 pwl(0 0 20n 10u)
RBIAS ibias 0 10Meg

* Sequencer and core
XSEQ clk rstn din7 din6 din5 din4 din3 din2 din1 din0 bit rst trk done dvdd 0 sequencer
XDUT clk bit rst trk ost4 ost3 ost2 ost1 ost0 rat3 rat2 rat1 rat0 vrefh vrefl vcm ibias vout dvdd vdd 0 cdac

* Column buffer input and the DONE wire
CLOAD vout 0 1p
CDONE done 0 20f
