Inistep settling at 20 MHz against a 5 MHz reference
.include dac_cells.inc
.include sequencer.inc
.include dac_bench.inc
.include dac_codes.inc
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2

* Clock at 5 MHz for the reference, then 20 MHz from 7.5 us
VREF5 c5 0 pulse(0 {dvdd} 100n 0.3n 0.3n 99.7n 200n)
VFAST cf 0 pulse(0 {dvdd} 7500n 0.3n 0.3n 24.7n 50n)
BCLK clks 0 v = time < 7450n ? v(c5) : v(cf)
RCLK clks clk 200
VRSTN rstns 0 pwl(0 0 240n 0 240.3n {dvdd})
RRSTN rstns rstn 200

* Codes 0 255 0 170 in each section, changed in the middle of each conversion
VEVEN evens 0 pwl(0 0 1200n 0 1200.3n {dvdd} 3000n {dvdd} 3000.3n 0 7725n 0 7725.3n {dvdd} 8175n {dvdd} 8175.3n 0)
VODD odds 0 pwl(0 0 1200n 0 1200.3n {dvdd} 3000n {dvdd} 3000.3n 0 4800n 0 4800.3n {dvdd} 6600n {dvdd} 6600.3n 0
+ 7725n 0 7725.3n {dvdd} 8175n {dvdd} 8175.3n 0 8625n 0 8625.3n {dvdd})

.control
set wr_singlescale
set wr_vecnames
save v(xdut.out) v(xdut.pr) v(xdut.p1e) v(xdut.p2e) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
tran 1n 9320n
wrdata settle.dat v(xdut.out) v(xdut.pr) v(xdut.p1e) v(xdut.p2e) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6) v(din7)
.endc
.end
