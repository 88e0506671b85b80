* Inistep whole-DAC bench circuit
.include ../cells/cdac.spice
.include ../cells/ota.spice
.include ../cells/tgate.spice
.include ../cells/caparray.spice
.include ../cells/nonoverlap.spice
.include ../cells/levelshift.spice
.include ../cells/trackhold.spice
.include sequencer.inc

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

* Codes from the deck's sources evens and odds
RDIN0 evens din0 200
RDIN2 evens din2 200
RDIN4 evens din4 200
RDIN6 evens din6 200
RDIN1 odds din1 200
RDIN3 odds din3 200
RDIN5 odds din5 200
RDIN7 odds din7 200

* Trim codes at 0
ROST4 ost4 0 1k
ROST3 ost3 0 1k
ROST2 ost2 0 1k
ROST1 ost1 0 1k
ROST0 ost0 0 1k
RRAT3 rat3 0 1k
RRAT2 rat2 0 1k
RRAT1 rat1 0 1k
RRAT0 rat0 0 1k

XSEQ clk rstn din7 din6 din5 din4 din3 din2 din1 din0 bit rst trk done dvdd 0 sequencer
XDUT clk bit rst trk ost4 ost3 ost2 ost1 ost0 rat3 rat2 rat1 rat0 vrefh vrefl vcm ibias vout dvdd vdd 0 cdac

* Column buffer input
CLOAD vout 0 1p
