* Inistep core and its leaf cells
* In the extracted configuration the header defines cdac first, as the drawn core with its extracted wiring.
* ngspice keeps the first definition of a subcircuit and ignores this one with a warning.
.include ../cells/cdac.spice
.include ../cells/ota.spice
.include ../cells/tgate.spice
.include ../cells/caparray.spice
.include ../cells/nonoverlap.spice
.include ../cells/levelshift.spice
.include ../cells/trackhold.spice
