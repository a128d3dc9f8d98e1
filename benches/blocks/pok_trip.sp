abish pok_trip: DC trip of abish_clkgen's supply-collapse detector alone (VDD swept down), its static current and its state at the lowest operating supply
* A copy of the detector's devices (cells/abish_clkgen.sp: the vddl load split XRLDA/XRLDB into
* the tap ptap, the stack XMPD1/XMPD2, its load XRPD, one forcing pair XMFK1/XMFQ1) with an ideal
* vddl = 0.957 VDD; the forced node f stands for f1r/f2r, pulled up by 8 kohm of rppd from vddl
* (their RC's resistor; f1a's PMOS left out). beta: the tap's fraction of vddl; vq: XMFQ1's gate
* (vslow in a fall, about 0.9 to 1.2 V; vddl at 1.08 V is 1.03 V).
*   vtrip    VDD where f falls through vddl/2 (the feedback inverter's flip: the phases held off)
*   vstart   VDD where f has fallen by 10 mV (the force begins)
*   sdet108, f108_mv  sdet and the drop of f below vddl at VDD = 1.08 V (lowest operating supply)
*   i132, i108  current from vdd through the 333 kohm at 1.32 V and 1.08 V (static current)
.param wn = 0.3u lgn = 0.13u rl = 641u wf = 4u beta = 0.75 vq = 1.0
Vdd vdd 0 {vdd}
Bvl vddl 0 V = 0.957 * v(vdd)
XRA vddl tap 0 rppd w=0.5u l={43.9u*(1-beta)} b=0
XRB tap 0 0 rppd w=0.5u l={43.9u*beta} b=0
XMDN s tap sm 0 sg13_lv_nmos w={wn} l={lgn}
XMDN2 sm tap 0 0 sg13_lv_nmos w={wn} l={lgn}
XRDP vdd s 0 rppd w=0.5u l={rl} b=0
XRF vddl f 0 rppd w=0.5u l=15.4u b=0
XMF f s fk 0 sg13_lv_nmos w={wf} l=0.13u ng=2
XMQ fk q 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
Vq q 0 {vq}
.control
dc Vdd 1.32 0.3 -0.002
let hv = 0.5 * v(vddl)
let dropf = v(vddl) - v(f)
meas dc vtrip when dropf=hv cross=1
meas dc vstart when dropf=0.01 cross=1
meas dc sdet108 find v(s) at=1.08
meas dc f108 find dropf at=1.08
let f108_mv = f108 * 1e3
let ip = -i(Vdd)
meas dc i132 find ip at=1.32
meas dc i108 find ip at=1.08
print vtrip vstart sdet108 f108_mv i132 i108
.endc
.end
