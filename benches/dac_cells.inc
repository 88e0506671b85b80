* Inistep core and its leaf cells
.include ../cells/cdac.spice
.include ../cells/ota.spice
.include ../cells/tgate.spice
.include ../cells/caparray.spice
.include ../cells/nonoverlap.spice
.include ../cells/levelshift.spice
.include ../cells/trackhold.spice
