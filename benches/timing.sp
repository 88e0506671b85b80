* Phase timing of the switch drive chain
.include ../cells/tgate.spice
.include ../cells/levelshift.spice
.include ../cells/nonoverlap.spice
.include ../cells/trackhold.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=3.3 dvdd=1.2
.option method=gear reltol=1e-4

* feed each block from its own supply
VVDD vdd 0 {vdd}
VVDDLS vddls 0 {vdd}
VVDDNOV vddnov 0 {vdd}
VVDDTH vddth 0 {vdd}
VDVDD dvdd 0 {dvdd}
VVCM vcm 0 0.9
VVREFH vrefh 0 1.4
VVREFL vrefl 0 0.4

* drive the sequencer outputs at DVDD level
* The window covers cycle 9 (TRK high), the reset cycle and two bit cycles. BIT is high in the reset cycle to show that RST forces P1L.
VCLK clksrc 0 pulse(0 {dvdd} 50n 0.3n 0.3n 49.7n 100n)
VBIT bitsrc 0 pwl(0 0 100.5n 0 100.8n {dvdd} 200.5n {dvdd} 200.8n 0 300.5n 0 300.8n {dvdd})
VRST rstsrc 0 pwl(0 0 100.5n 0 100.8n {dvdd} 200.5n {dvdd} 200.8n 0)
VTRK trksrc 0 pwl(0 0 50.5n 0 50.8n {dvdd} 150.5n {dvdd} 150.8n 0)
RCLK clksrc clkin 200
RBIT bitsrc bitin 200
RRST rstsrc rstin 200
RTRK trksrc trkin 200

* shift the levels
XLSCLK clkin clkhv dvdd vddls 0 levelshift
XLSBIT bitin bithv dvdd vddls 0 levelshift
XLSRST rstin rsthv dvdd vddls 0 levelshift
XLSTRK trkin trkhv dvdd vddls 0 levelshift

* generate the phases
XNOV clkhv bithv rsthv trkhv p1e p1eb p1h p1hb p1l p1lb p2e p2eb p2 p2b pr prb trkl vddnov 0 nonoverlap

* load the phases with switches and wire
XS1E vcm xside p1e p1eb vdd 0 tgate
XS1H vrefh aside p1h p1hb vdd 0 tgate
XS1L vrefl aside p1l p1lb vdd 0 tgate
XS2E xside xnode p2e p2eb vdd 0 tgate
XS2 aside out p2 p2b vdd 0 tgate
XSRA vcm xnode pr prb vdd 0 tgate
XSRB vcm mnode pr prb vdd 0 tgate
CAS aside 0 1p
CXS xside 0 1p
CXN xnode 0 0.5p
CMN mnode 0 0.5p
CW1E p1e 0 20f
CW1EB p1eb 0 20f
CW1H p1h 0 20f
CW1HB p1hb 0 20f
CW1L p1l 0 20f
CW1LB p1lb 0 20f
CW2E p2e 0 20f
CW2EB p2eb 0 20f
CW2 p2 0 20f
CW2B p2b 0 20f
CWR pr 0 20f
CWRB prb 0 20f

* hold a slowly moving OUT
VOUT outsrc 0 pwl(0 0.5 400n 1.3)
ROUT outsrc out 100
XTH out vout p2 p2b trkl vddth 0 trackhold
CVOUT vout 0 1p

.control
tran 0.1n 400n
let vh = mean(v(vddnov))/2
let dh = mean(v(dvdd))/2
echo "transient done, measuring at VDD/2 = $&vh V"

* measure gaps and early leads from phase 1 to phase 2
echo "measuring gaps and early leads"
let gapmin = 1
let gapmax = 0
let earlymin = 1
let missing = 0
let k = 1
while k <= 3
  let ta = k*100e-9 - 1e-9
  let tb = k*100e-9 + 25e-9
  let fallfirst = 1
  let falllast = 0
  let riselast = 0
  let risefirst = 1
  let earlylast = 0
  let mainfirst = 1
  foreach sig p1e pr
    let t = -1
    meas tran t when v($sig)=$&vh fall=1 from=$&ta to=$&tb
    if t > 0
      if t < fallfirst
        let fallfirst = t
      end
      if t > falllast
        let falllast = t
      end
      if t > earlylast
        let earlylast = t
      end
    end
  end
  foreach sig p1h p1l
    let t = -1
    meas tran t when v($sig)=$&vh fall=1 from=$&ta to=$&tb
    if t > 0
      if t < fallfirst
        let fallfirst = t
      end
      if t > falllast
        let falllast = t
      end
      if t < mainfirst
        let mainfirst = t
      end
    end
  end
  foreach sig p2e p2
    let t = -1
    meas tran t when v($sig)=$&vh rise=1 from=$&ta to=$&tb
    if t > 0
      if t < risefirst
        let risefirst = t
      end
      if t > riselast
        let riselast = t
      end
    end
  end
  if risefirst > 0.5 | falllast = 0 | mainfirst > 0.5 | earlylast = 0
    let missing = missing + 1
  end
  if risefirst - falllast < gapmin
    let gapmin = risefirst - falllast
  end
  if riselast - fallfirst > gapmax
    let gapmax = riselast - fallfirst
  end
  if mainfirst - earlylast < earlymin
    let earlymin = mainfirst - earlylast
  end
  let k = k + 1
end

* measure gaps and early leads from phase 2 to phase 1
let k = 0
while k <= 3
  let ta = k*100e-9 + 49e-9
  let tb = k*100e-9 + 75e-9
  let fallfirst = 1
  let falllast = 0
  let riselast = 0
  let risefirst = 1
  let t = -1
  meas tran t when v(p2e)=$&vh fall=1 from=$&ta to=$&tb
  let fallfirst = t
  let earlylast = t
  let t = -1
  meas tran t when v(p2)=$&vh fall=1 from=$&ta to=$&tb
  let falllast = t
  if falllast - earlylast < earlymin
    let earlymin = falllast - earlylast
  end
  foreach sig p1e pr p1h p1l
    let t = -1
    meas tran t when v($sig)=$&vh rise=1 from=$&ta to=$&tb
    if t > 0
      if t < risefirst
        let risefirst = t
      end
      if t > riselast
        let riselast = t
      end
    end
  end
  if risefirst > 0.5 | falllast < 0 | earlylast < 0
    let missing = missing + 1
  end
  if risefirst - falllast < gapmin
    let gapmin = risefirst - falllast
  end
  if riselast - fallfirst > gapmax
    let gapmax = riselast - fallfirst
  end
  let k = k + 1
end

* measure phase widths
echo "measuring phase widths"
let phasemin = 1
foreach sig p1e p1h p1l pr p2e p2
  let k = 1
  let more = 1
  while more > 0
    let tr = -1
    let tf = -1
    meas tran tr when v($sig)=$&vh rise=$&k from=10n
    if tr > 0
      meas tran tf when v($sig)=$&vh fall=1 from=$&tr
      if tf > tr
        if tf - tr < phasemin
          let phasemin = tf - tr
        end
      end
      let k = k + 1
    else
      let more = 0
    end
  end
end

* measure skew of each enable against its complement
echo "measuring enable skew"
set enables = ( p1e p1h p1l p2e p2 pr xth.en )
set complements = ( p1eb p1hb p1lb p2eb p2b prb xth.enb )
let skewmax = 0
let j = 1
while j <= 7
  set en = $enables[$&j]
  set enb = $complements[$&j]
  foreach dir rise fall
    let k = 1
    let more = 1
    while more > 0
      let t = -1
      let tc = -1
      meas tran t when v($en)=$&vh $dir=$&k from=10n
      if t > 0
        let ta = t - 2e-9
        meas tran tc when v($enb)=$&vh cross=1 from=$&ta
        if abs(tc - t) > skewmax
          let skewmax = abs(tc - t)
        end
        let k = k + 1
      else
        let more = 0
      end
    end
  end
  let j = j + 1
end

* measure level shifter delays
echo "measuring level shifter delays"
set lsinputs = ( clkin bitin rstin trkin )
set lsoutputs = ( clkhv bithv rsthv trkhv )
let lsmax = 0
let lsrise = 0
let lsfall = 0
let j = 1
while j <= 4
  set lsin = $lsinputs[$&j]
  set lsout = $lsoutputs[$&j]
  foreach dir rise fall
    let k = 1
    let more = 1
    while more > 0
      let d = -1
      meas tran d trig v($lsin) val=$&dh $dir=$&k targ v($lsout) val=$&vh $dir=$&k
      if d > 0
        if d > lsmax
          let lsmax = d
        end
        let k = k + 1
      else
        let more = 0
      end
    end
  end
  let j = j + 1
end
let d = -1
meas tran d trig v(clkin) val=$&dh rise=2 targ v(clkhv) val=$&vh rise=2
let lsrise = d
let d = -1
meas tran d trig v(clkin) val=$&dh fall=2 targ v(clkhv) val=$&vh fall=2
let lsfall = d

* collect phase 1 and P2 edges
echo "measuring latch margins"
let phase1edges = vector(64)*0 - 1
let n = 0
foreach sig p1e p1h p1l pr
  foreach dir rise fall
    let k = 1
    let more = 1
    while more > 0
      let t = -1
      meas tran t when v($sig)=$&vh $dir=$&k from=10n
      if t > 0
        let phase1edges[n] = t
        let n = n + 1
        let k = k + 1
      else
        let more = 0
      end
    end
  end
end
let p2edges = vector(16)*0 - 1
let n = 0
foreach dir rise fall
  let k = 1
  let more = 1
  while more > 0
    let t = -1
    meas tran t when v(p2)=$&vh $dir=$&k from=10n
    if t > 0
      let p2edges[n] = t
      let n = n + 1
      let k = k + 1
    else
      let more = 0
    end
  end
end

* find the latch margins
let latchmin = 1
foreach sig xnov.bitl xnov.rstl
  foreach dir rise fall
    let k = 1
    let more = 1
    while more > 0
      let t = -1
      meas tran t when v($sig)=$&vh $dir=$&k from=10n
      if t > 0
        let m = vecmin(abs(phase1edges - t))
        if m < latchmin
          let latchmin = m
        end
        let k = k + 1
      else
        let more = 0
      end
    end
  end
end
foreach dir rise fall
  let k = 1
  let more = 1
  while more > 0
    let t = -1
    meas tran t when v(trkl)=$&vh $dir=$&k from=10n
    if t > 0
      let m = vecmin(abs(p2edges - t))
      if m < latchmin
        let latchmin = m
      end
      let k = k + 1
    else
      let more = 0
    end
  end
end

* compare the held level with OUT at the hold edge
let thold = -1
meas tran thold when v(p2)=$&vh fall=1 from=120n to=170n
let tsettle = thold + 5e-9
meas tran outhold find v(out) at=$&thold
meas tran vouthold find v(vout) at=$&tsettle

* average the supply currents over three whole cycles
meas tran ils avg i(vvddls) from=50n to=350n
meas tran ilsd avg i(vdvdd) from=50n to=350n
meas tran inov avg i(vvddnov) from=50n to=350n
meas tran ith avg i(vvddth) from=50n to=350n

* print the figures
let missing_edges = missing
let gap_min_ns = gapmin*1e9
let gap_max_ns = gapmax*1e9
let early_min_ns = earlymin*1e9
let phase_min_ns = phasemin*1e9
let skew_max_ns = skewmax*1e9
let ls_delay_max_ns = lsmax*1e9
let ls_rise_ns = lsrise*1e9
let ls_fall_ns = lsfall*1e9
let latch_margin_ns = latchmin*1e9
let hold_error_mv = (vouthold - outhold)*1e3
let idd_ls_ua = -ils*1e6
let idvdd_ls_ua = -ilsd*1e6
let idd_nov_ua = -inov*1e6
let idd_th_ua = -ith*1e6
print missing_edges gap_min_ns gap_max_ns early_min_ns phase_min_ns skew_max_ns
print ls_delay_max_ns ls_rise_ns ls_fall_ns latch_margin_ns hold_error_mv
print idd_ls_ua idvdd_ls_ua idd_nov_ua idd_th_ua
.endc

.end
