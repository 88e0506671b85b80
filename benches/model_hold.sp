Inistep hold pedestal in the core
* Four reset cycles of the core, with OUT tracked in every phase 2 and VREFL stepped from cycle to cycle.
* The reset cycle shorts X to OUT and samples VREFL on C1, so phase 2 shares it into OUT, and the
* track-and-hold opens at the end of it as in cycle 8, with every switch and load of the core around it.
* The phases are the core's own from the held-clock run, replayed at the switch gates from 40 ns on,
* one 100 ns cycle for each VREFL level.

* Models and extracted cells of the corner and sample
.include run.inc

* cdac without its level shifters and phase generator, the phases brought out as ports
.include core_analog.inc

.param vcm=0.9 vrefh=1.4

* Supply, references and bias, ramped from zero
VVDD vdd 0 pwl(0 0 20n {vdd})
VREFH refh 0 pwl(0 0 20n {vrefh})
RREFH refh vrefh 50
CREFH vrefh 0 20p
RREFL refl vrefl 50
CREFL vrefl 0 20p
VVCM cm 0 pwl(0 0 20n {vcm})
RVCM cm vcm 50
CVCM vcm 0 20p
IBIAS ibias 0 pwl(0 0 20n 10u)
RBIAS ibias 0 10Meg
VTRKL trkls 0 pwl(0 0 20n {vdd})
RTRKL trkls trkl 10

* VREFL levels that bring OUT, at about (VREFL + VCM)/2, across the output range.
* Each level is set 60 ns into the cycle before, while the VREFL switch is open.
VREFL refl 0 pwl(0 0 20.000n -0.05 100.000n -0.05 101.000n 0.6 200.000n 0.6 201.000n 1.25 300.000n 1.25 301.000n 1.9)

* Phases of the core run, as PWL sources through 10 Ohm
.include phases.inc

XDUT 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefh vrefl vcm ibias vout 0 vdd 0
+ pr prb p1e p1eb p1h p1hb p1l p1lb p2e p2eb p2 p2b trkl core_analog
CLOAD vout 0 1p

* KLU, as in the whole-DAC decks; this deck runs no .noise
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.out) v(vout) v(p2) v(p2e)
tran 1n 450.000n
wrdata hold.dat v(xdut.out) v(vout) v(p2) v(p2e)
.endc
.end
