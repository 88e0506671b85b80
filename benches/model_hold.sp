Inistep hold pedestal in the core
* Five reset cycles of the core, with OUT tracked in every phase 2 and VREFL stepped from cycle to cycle.
* The reset cycle shorts X to OUT and samples VREFL on C1, so phase 2 shares it into OUT, and the
* track-and-hold opens at the end of it as in cycle 8, with every switch and load of the core around it.
* The phases are the core's own from the held-clock run, replayed at the switch gates from 40 ns on,
* one 100 ns cycle for each VREFL level, and the start of one more so that the last hold also sees the
* next reset edge before VOUT is read.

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

* VREFL levels that bring OUT, at about (VREFL + VCM)/2, to the bottom of the range, the top twice,
* then two levels between. Each level is set 10 ns into the phase 1 that samples it, so that no step
* lands in a phase 2 that is held.
VREFL refl 0 pwl(0 0 20.000n -0.05 150.000n -0.05 151.000n 1.9 350.000n 1.9 351.000n 0.6 450.000n 0.6 451.000n 1.25)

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
tran 1n 550.000n
wrdata hold.dat v(xdut.out) v(vout) v(p2) v(p2e)
.endc
.end
