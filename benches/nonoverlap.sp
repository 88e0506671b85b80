Inistep non-overlap gaps of the phase generator
.include ../cells/nonoverlap.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2

* supplies and the crossing level of every edge
VDD vdd 0 {vdd}
VMID mid 0 {vdd/2}

* 10 MHz clock at VDD level, from the level shifter
* CLK starts low, so the run opens in phase 2; a reset cycle (PR, P1L) and a bit-1 cycle (P1H) follow.
VCLK clk 0 pulse(0 {vdd} 30n 0.3n 0.3n 49.7n 100n)
CWCLK clk 0 10f

* sequencer outputs, launched 2 ns after a CLK edge
VRST rst 0 pwl(0 {vdd} 82n {vdd} 82.3n 0)
VBIT bit 0 pwl(0 0 82n 0 82.3n {vdd})
VTRK trk 0 pwl(0 0 132n 0 132.3n {vdd})

XDUT clk bit rst trk p1e p1eb p1h p1hb p1l p1lb p2e p2eb p2 p2b pr prb trkl vdd 0 nonoverlap

* switch gates, 10 fF a tgate, and the wires to them
* PR and PRB drive two switches, P2 and P2B one switch and the track-and-hold gate logic.
CP1E p1e 0 25f
CP1EB p1eb 0 25f
CP1H p1h 0 25f
CP1HB p1hb 0 25f
CP1L p1l 0 25f
CP1LB p1lb 0 25f
CP2E p2e 0 25f
CP2EB p2eb 0 25f
CP2 p2 0 45f
CP2B p2b 0 45f
CPR pr 0 45f
CPRB prb 0 45f
CTRKL trkl 0 25f

* The TRK latch holds in phase 2, where the operating point could leave it balanced.
.nodeset v(xdut.trks)=0

.control
set num_threads=1
echo "running two clock cycles, 200 ns"
save v(mid) v(p1e) v(p1eb) v(p1h) v(p1hb) v(p1l) v(p1lb) v(p2e) v(p2eb) v(p2) v(p2b) v(pr) v(prb) v(trkl)
tran 0.1n 200n

* end of phase 2 and start of the reset phase 1 near 30 ns
meas tran a2_p2e when v(p2e)=v(mid) fall=1 from=20n to=60n
meas tran a2_p2eb when v(p2eb)=v(mid) rise=1 from=20n to=60n
meas tran a2_p2 when v(p2)=v(mid) fall=1 from=20n to=60n
meas tran a2_p2b when v(p2b)=v(mid) rise=1 from=20n to=60n
meas tran a1_p1e when v(p1e)=v(mid) rise=1 from=20n to=60n
meas tran a1_p1eb when v(p1eb)=v(mid) fall=1 from=20n to=60n
meas tran a1_pr when v(pr)=v(mid) rise=1 from=20n to=60n
meas tran a1_prb when v(prb)=v(mid) fall=1 from=20n to=60n
meas tran a1_p1l when v(p1l)=v(mid) rise=1 from=20n to=60n
meas tran a1_p1lb when v(p1lb)=v(mid) fall=1 from=20n to=60n

* end of the reset phase 1 and start of phase 2 near 80 ns
meas tran b1_p1e when v(p1e)=v(mid) fall=1 from=70n to=110n
meas tran b1_p1eb when v(p1eb)=v(mid) rise=1 from=70n to=110n
meas tran b1_pr when v(pr)=v(mid) fall=1 from=70n to=110n
meas tran b1_prb when v(prb)=v(mid) rise=1 from=70n to=110n
meas tran b1_p1l when v(p1l)=v(mid) fall=1 from=70n to=110n
meas tran b1_p1lb when v(p1lb)=v(mid) rise=1 from=70n to=110n
meas tran b2_p2e when v(p2e)=v(mid) rise=1 from=70n to=110n
meas tran b2_p2eb when v(p2eb)=v(mid) fall=1 from=70n to=110n
meas tran b2_p2 when v(p2)=v(mid) rise=1 from=70n to=110n
meas tran b2_p2b when v(p2b)=v(mid) fall=1 from=70n to=110n

* end of phase 2 and start of the bit-1 phase 1 near 130 ns
meas tran c2_p2e when v(p2e)=v(mid) fall=1 from=120n to=160n
meas tran c2_p2eb when v(p2eb)=v(mid) rise=1 from=120n to=160n
meas tran c2_p2 when v(p2)=v(mid) fall=1 from=120n to=160n
meas tran c2_p2b when v(p2b)=v(mid) rise=1 from=120n to=160n
meas tran c1_p1e when v(p1e)=v(mid) rise=1 from=120n to=160n
meas tran c1_p1eb when v(p1eb)=v(mid) fall=1 from=120n to=160n
meas tran c1_p1h when v(p1h)=v(mid) rise=1 from=120n to=160n
meas tran c1_p1hb when v(p1hb)=v(mid) fall=1 from=120n to=160n

* end of the bit-1 phase 1 and start of phase 2 near 180 ns
meas tran d1_p1e when v(p1e)=v(mid) fall=1 from=170n to=200n
meas tran d1_p1eb when v(p1eb)=v(mid) rise=1 from=170n to=200n
meas tran d1_p1h when v(p1h)=v(mid) fall=1 from=170n to=200n
meas tran d1_p1hb when v(p1hb)=v(mid) rise=1 from=170n to=200n
meas tran d2_p2e when v(p2e)=v(mid) rise=1 from=170n to=200n
meas tran d2_p2eb when v(p2eb)=v(mid) fall=1 from=170n to=200n
meas tran d2_p2 when v(p2)=v(mid) rise=1 from=170n to=200n
meas tran d2_p2b when v(p2b)=v(mid) fall=1 from=170n to=200n

* gaps from every end of one phase to every start of the next
let gap12_min = 1000
let gap12_max = -1000
let gap21_min = 1000
let gap21_max = -1000
foreach stop a2_p2e a2_p2eb a2_p2 a2_p2b
  foreach start a1_p1e a1_p1eb a1_pr a1_prb a1_p1l a1_p1lb
    let gap21_min = min(gap21_min, 1e9 * ($start - $stop))
    let gap21_max = max(gap21_max, 1e9 * ($start - $stop))
  end
end
foreach stop c2_p2e c2_p2eb c2_p2 c2_p2b
  foreach start c1_p1e c1_p1eb c1_p1h c1_p1hb
    let gap21_min = min(gap21_min, 1e9 * ($start - $stop))
    let gap21_max = max(gap21_max, 1e9 * ($start - $stop))
  end
end
foreach stop b1_p1e b1_p1eb b1_pr b1_prb b1_p1l b1_p1lb
  foreach start b2_p2e b2_p2eb b2_p2 b2_p2b
    let gap12_min = min(gap12_min, 1e9 * ($start - $stop))
    let gap12_max = max(gap12_max, 1e9 * ($start - $stop))
  end
end
foreach stop d1_p1e d1_p1eb d1_p1h d1_p1hb
  foreach start d2_p2e d2_p2eb d2_p2 d2_p2b
    let gap12_min = min(gap12_min, 1e9 * ($start - $stop))
    let gap12_max = max(gap12_max, 1e9 * ($start - $stop))
  end
end
let gap_min = min(gap12_min, gap21_min)
let gap_max = max(gap12_max, gap21_max)

* lead of the X-side switches over the plate-A switches as they open, 1 ns or more by design
let lead_min = 1000
foreach early b1_p1e b1_p1eb b1_pr b1_prb
  foreach late b1_p1l b1_p1lb
    let lead_min = min(lead_min, 1e9 * ($late - $early))
  end
end
foreach early d1_p1e d1_p1eb
  foreach late d1_p1h d1_p1hb
    let lead_min = min(lead_min, 1e9 * ($late - $early))
  end
end
foreach early a2_p2e a2_p2eb
  foreach late a2_p2 a2_p2b
    let lead_min = min(lead_min, 1e9 * ($late - $early))
  end
end
foreach early c2_p2e c2_p2eb
  foreach late c2_p2 c2_p2b
    let lead_min = min(lead_min, 1e9 * ($late - $early))
  end
end

echo "gap_12_min = $&gap12_min"
echo "gap_12_max = $&gap12_max"
echo "gap_21_min = $&gap21_min"
echo "gap_21_max = $&gap21_max"
echo "early_lead_min = $&lead_min"
echo "phase_gap_min = $&gap_min"
echo "phase_gap_max = $&gap_max"
* CPU time of the analyses, for the CI log
rusage time
.endc
.end
