Inistep settling at 10 MHz against a 5 MHz reference
.include dac_cells.inc
.include sequencer.inc
.include dac_bench.inc
.include dac_codes.inc
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2

* Clock at 10 MHz, then 5 MHz for the reference from 3.8 us
VFAST cf 0 pulse(0 {dvdd} 100n 0.3n 0.3n 49.7n 100n)
VREF5 c5 0 pulse(0 {dvdd} 3800n 0.3n 0.3n 99.7n 200n)
BCLK clks 0 v = time < 3770n ? v(cf) : v(c5)
RCLK clks clk 200
VRSTN rstns 0 pwl(0 0 190n 0 190.3n {dvdd})
RRSTN rstns rstn 200

* Codes 0 255 0 170 at 10 MHz, then 255 0 170 for the reference, changed in the middle of each conversion
* The reference's first conversion follows the fast 170, which leaves its settled value as it is.
VODD odds 0 pwl(0 0 650n 0 650.3n {dvdd} 1550n {dvdd} 1550.3n 0 2450n 0 2450.3n {dvdd} 4700n {dvdd} 4700.3n 0
+ 6500n 0 6500.3n {dvdd})
VEVEN evens 0 pwl(0 0 650n 0 650.3n {dvdd} 1550n {dvdd} 1550.3n 0 3350n 0 3350.3n {dvdd} 4700n {dvdd} 4700.3n 0)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.out) v(xdut.pr) v(xdut.p1e) v(xdut.p2e) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
tran 1n 9220n
wrdata settle.dat v(xdut.out) v(xdut.pr) v(xdut.p1e) v(xdut.p2e) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
* CPU time of the analyses, for the CI log
rusage time
.endc
.end
