Inistep drawn core, quiescent supply current
* The clock is held low, so the phases stand still and the current is the OTA's and its bias.
* Supplies and inputs ramp from zero, so that the operating point is the unpowered circuit.
.param vdd=3.3 dvdd=1.2
.option rshunt=1e12 klu

* supplies, references and bias
VVDD vdd 0 pwl(0 0 20n {vdd})
VDVDD dvdd 0 pwl(0 0 20n {dvdd})
VREFH vrefh 0 pwl(0 0 20n 1.4)
VREFL vrefl 0 pwl(0 0 20n 0.4)
VVCM vcm 0 pwl(0 0 20n 0.9)
IBIAS ibias 0 pwl(0 0 20n 10u)
RBIAS ibias 0 10Meg

* sequencer outputs and trims held low
XDUT 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefh vrefl vcm ibias vout dvdd vdd 0 cdac
CLOAD vout 0 1p

.control
set num_threads=1
tran 1n 400n
meas tran supply_a avg i(VVDD) from=300n to=400n
let idd = -supply_a * 1e3
echo "core_idd_ma = $&idd"
rusage time
.endc
.end
