* Inistep leaf cells
* The core itself, cdac, comes from the configuration's spice include: the schematic, or the drawn core with
* its extracted wiring.
.include ../cells/ota.spice
.include ../cells/tgate.spice
.include ../cells/caparray.spice
.include ../cells/nonoverlap.spice
.include ../cells/levelshift.spice
.include ../cells/trackhold.spice
