Inistep OTA for the model

* Models and extracted cells of the corner and sample
.include run.inc

.param vcm=0.9

* Supplies and bias
VVDD vdd 0 {vdd}
VCM cm 0 {vcm}
RINP cm inp 100
IBIAS ibias 0 10u
RBIAS ibias 0 10meg

* Offset trim, through the trim register's 1 kOhm; code 0 until the loop below
VOST4 bit4 0 0
ROST4 bit4 ost4 1k
VOST3 bit3 0 0
ROST3 bit3 ost3 1k
VOST2 bit2 0 0
ROST2 bit2 ost2 1k
VOST1 bit1 0 0
ROST1 bit1 ost1 1k
VOST0 bit0 0 0
ROST0 bit0 ost0 1k

XDUT inp inn out ibias ost4 ost4 ost3 ost2 ost1 ost0 vdd 0 ota

* Share and hold loads in unity feedback
RHOLD out hold 300
CHOLD hold 0 1p
CSHARE out 0 0.55p
CWIRE out 0 50f
CX inn 0 0.25p

* The loop is opened for AC only, so a copy of the load on INN is placed on OUT.
CXCOPY out 0 0.25p

* Loop break
LBREAK out inn 1G
CINJECT inject inn 1
VINJECT inject 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=10

* Operating point at offset code 0
op
let vq = v(out)
print vq
let supply = v(vdd)
set supply = $&supply

* Loop gain at 10 Hz
ac lin 1 10 10
let gain = mag(v(out) / v(inn))
print gain

* Offset at every offset code. The loops run the bits from OST4 down, so the count k is the code's
* bit pattern: codes 0 to 15 are k = 0 to 15, and codes -16 to -1 are k = 16 to 31.
setplot const
let k = 0
foreach b4 0 $supply
alter VOST4 dc=$b4
foreach b3 0 $supply
alter VOST3 dc=$b3
foreach b2 0 $supply
alter VOST2 dc=$b2
foreach b1 0 $supply
alter VOST1 dc=$b1
foreach b0 0 $supply
alter VOST0 dc=$b0
op
let vos = v(inn) - v(inp)
echo vos_$&const.k = $&vos
let const.k = const.k + 1
end
end
end
end
end
.endc
.end
