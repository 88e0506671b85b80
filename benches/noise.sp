* OTA noise in the share phase
.param vdd=3.3 dvdd=1.2

* supplies and bias
VDD vdd 0 {vdd}
VCM cm 0 dc 0.9 ac 1
RINP cm inp 100
IBIAS ibias 0 10u
RSHUNT ibias 0 10meg

* trim bits at code 0
VOST0 ost0 0 0
VOST1 ost1 0 0
VOST2 ost2 0 0
VOST3 ost3 0 0
VOST4 ost4 0 0

XDUT inp x out ibias ost4 ost4 ost3 ost2 ost1 ost0 vdd 0 ota

* C1 and C2 in the feedback, X parasitics, cycle-8 hold load
CFB out x 2.13p
CX x 0 0.25p
RHOLD out hold 300
CHOLD hold 0 1p
CWIRE out 0 50f

* Close the loop for DC through an inductor, which adds no noise of its own.
LDC out x 1G

.control
set num_threads=1
echo "running the noise analysis"
noise v(out) VCM dec 20 1k 10g
setplot noise2
let total_uv = 1e6 * onoise_total
set ota_uv = $&total_uv
echo "ota_noise_uv = $ota_uv"
* CPU time of the analyses, for the CI log
rusage time
.endc
.end
