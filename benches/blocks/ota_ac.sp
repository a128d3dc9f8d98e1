ABISH OTA AC: open-loop DC gain (centre and swing ends), GBW, differential PM in the hold loop, CM-loop PM, supply current
* X1: open loop, outputs loaded by 1 pF + 0.46 pF (Cs in series with x's parasitics)
*     + the CMFB sense caps; a bench-only DC servo through 1e9 H sets the DC
*     differential output to vt, 1 F couples the AC input.
* X2: hold loop: Cs = 2 pF from each output back to x, x carries cpx of
*     parasitics; the loop is broken by a voltage source between x and the OTA
*     gate (high impedance side), T = -v(x)/v(gate).
* X3: hold loop as X2; the CM loop is broken between each output and its sense
*     cap (same-phase injection; the output side is the low-impedance one),
*     T_cm = -v(out)/v(out + injection).
* Figures: dc_gain_db = worst open-loop gain (X1, at 10 Hz) of the centre and of
*     +/-0.5 V differential output (full scale; 0.29..0.79 V per side at 1.08 V);
*     gbw_mhz = unity-gain frequency of X1; pm_deg and loop_ugf_mhz from X2;
*     beta = |T|/|A| at 1 kHz; cm_pm_deg, cm_ugf_mhz from X3; idd_ua = X1 supply;
*     vos_mv = input offset of X1 (inp - inn for zero differential output).
* Input CM: vdd/4 + 0.8 (vdd/2 - 0.55), the hold-phase CM of x (0.26..0.42 V).
* Every B source and inductor here is bench-only (DC paths for floating nodes).
.include ../../cells/abish_ota.sp

.param vocm={vdd/2}
.param vcmin={vdd/4 + 0.8*(vdd/2 - 0.55)}
.param cload=1p cser=0.46p cs=2p cpx=0.45p
.param vt=0

Vb vdd 0 {vdd}
Vcmi vcmi 0 {vcmin}
* bias: an ideal sink per OTA stands in for abish_bias here: 10 uA at 1.2 V,
* 6.5 uA at 1.08 V (0.65 x, the slow corners), 13.5 uA at 1.32 V (fast corners)
.param ibias={10u*(1 + 2.9*(vdd - 1.2))}
I1 ib1 0 {ibias}
I2 ib2 0 {ibias}
I3 ib3 0 {ibias}

* ---------------- X1: open loop ----------------
Vd1 vdd1 0 {vdd}
* p1 = 0: the stage-1 reset (track only) stays open in these open-loop and hold measurements
X1 in1p in1n o1p o1n cm1 vbcm1 ib1 0 vdd1 0 abish_ota
C1pa o1p 0 {cload}
C1pb o1p 0 {cser}
C1na o1n 0 {cload}
C1nb o1n 0 {cser}
XCS1P o1p cm1 cap_cmim w=12.9u l=12.9u
XCS1N o1n cm1 cap_cmim w=12.9u l=12.9u
* bench-only DC CM loop: cmfb = vbcm + (output CM - vocm), open above 1 mHz
B1cm k1 0 V = V(vbcm1) + 0.5*(V(o1p)+V(o1n)) - {vocm}
L1cm k1 cm1 1e9
* bench-only DC differential servo
B1p f1p 0 V = {vcmin} - 0.5*(V(o1p)-V(o1n)-{vt})
B1n f1n 0 V = {vcmin} + 0.5*(V(o1p)-V(o1n)-{vt})
L1p f1p in1p 1e9
L1n f1n in1n 1e9
Va1p a1p 0 dc 0 ac 0.5
Va1n a1n 0 dc 0 ac -0.5
Ck1p a1p in1p 1
Ck1n a1n in1n 1

* ---------------- X2: hold loop ----------------
Vd2 vdd2 0 {vdd}
X2 g2p g2n o2p o2n cm2 vbcm2 ib2 0 vdd2 0 abish_ota
C2pl o2p 0 {cload}
C2nl o2n 0 {cload}
XCS2P o2p cm2 cap_cmim w=12.9u l=12.9u
XCS2N o2n cm2 cap_cmim w=12.9u l=12.9u
B2cm k2 0 V = V(vbcm2) + 0.5*(V(o2p)+V(o2n)) - {vocm}
L2cm k2 cm2 1e9
* flip-around: outp -> Cs -> x+ -> OTA inn ; outn -> Cs -> x- -> OTA inp
C2sp o2p x2p {cs}
C2sn o2n x2n {cs}
C2xp x2p 0 {cpx}
C2xn x2n 0 {cpx}
B2p f2p 0 V = {vcmin} + 0.5*(V(o2p)-V(o2n))
B2n f2n 0 V = {vcmin} - 0.5*(V(o2p)-V(o2n))
L2p f2p x2p 1e9
L2n f2n x2n 1e9
* loop break: gate = x + injection
Vi2p g2n x2p dc 0 ac 0.5
Vi2n g2p x2n dc 0 ac -0.5

* ---------------- X3: CM loop ----------------
Vd3 vdd3 0 {vdd}
X3 g3p g3n o3p o3n cm3 vbcm3 ib3 0 vdd3 0 abish_ota
C3pl o3p 0 {cload}
C3nl o3n 0 {cload}
C3sp o3p x3p {cs}
C3sn o3n x3n {cs}
C3xp x3p 0 {cpx}
C3xn x3n 0 {cpx}
B3p f3p 0 V = {vcmin} + 0.5*(V(o3p)-V(o3n))
B3n f3n 0 V = {vcmin} - 0.5*(V(o3p)-V(o3n))
L3p f3p x3p 1e9
L3n f3n x3n 1e9
V3gp g3n x3p 0
V3gn g3p x3n 0
* CM loop broken between each output and its sense cap (source side low
* impedance, sense cap high): same-phase injection, T_cm = -v(out)/v(out + inj)
Vi3p o3pi o3p dc 0 ac 1
Vi3n o3ni o3n dc 0 ac 1
XCS3P o3pi cm3 cap_cmim w=12.9u l=12.9u
XCS3N o3ni cm3 cap_cmim w=12.9u l=12.9u
B3cm k3 0 V = V(vbcm3) + 0.5*(V(o3p)+V(o3n)) - {vocm}
L3cm k3 cm3 1e9

.control
op
let idd = -i(Vd1)*1e6
echo "op: vbcm = $&v(vbcm1)  cmfb = $&v(cm1)  outp = $&v(o1p)  outn = $&v(o1n)  g5 = $&v(x1.g5p)  tail = $&v(x1.tail)  rep = $&v(x1.rep) vref = $&v(x1.vref)"
let vos_mv = (v(in1p)-v(in1n))*1e3
echo "idd_ua = $&idd"
echo "vos_mv = $&vos_mv"
ac dec 20 1 10g
let a1 = (v(o1p)-v(o1n))/(v(in1p)-v(in1n))
let a1db = db(a1)
meas ac dc_gain_mid_db find a1db at=10
meas ac gbw_hz when a1db=0
let gbw_mhz = gbw_hz/1e6
let t2 = -(v(x2p)-v(x2n))/(v(g2n)-v(g2p))
let t2db = db(t2)
let t2ph = 180/PI*cph(t2)
meas ac loop_ugf when t2db=0 cross=last
meas ac ph_at find t2ph at=loop_ugf
let pm_deg = 180 + ph_at
* margins in their principal range (-180, 180]: ngspice's continuous phase may start a turn up
* (docs/failures.md F22), which read 447.6 deg for a CM margin of 87.6 at a crossing
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
let beta_lf = mag(t2)/mag(a1)
meas ac beta_est find beta_lf at=1k
let t3 = -(v(o3p)+v(o3n))/(v(o3pi)+v(o3ni))
let t3db = db(t3)
let t3ph = 180/PI*cph(t3)
meas ac cm_ugf when t3db=0 cross=last
meas ac cmph_at find t3ph at=cm_ugf
meas ac cm_dc_db find t3db at=1k
let cm_pm_deg = 180 + cmph_at
if cm_pm_deg > 180
  let cm_pm_deg = cm_pm_deg - 360
end
let lugf = loop_ugf/1e6
let cugf = cm_ugf/1e6
echo "gbw_mhz = $&gbw_mhz"
echo "loop_ugf_mhz = $&lugf"
echo "pm_deg = $&pm_deg"
echo "beta = $&beta_est"
echo "cm_ugf_mhz = $&cugf"
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_loop_dc_db = $&cm_dc_db"
echo "dc_gain_mid_db = $&dc_gain_mid_db"
* gain at the swing ends: differential output vt = +/-0.5 V (full scale) and +/-0.62 V
set gains = ( $&dc_gain_mid_db )
foreach vv 0.5 -0.5 0.62 -0.62
  alterparam vt = $vv
  reset
  op
  set op1 = "$&v(o1p)"
  set on1 = "$&v(o1n)"
  ac dec 5 1 100
  let a1x = db((v(o1p)-v(o1n))/(v(in1p)-v(in1n)))
  meas ac gx find a1x at=10
  echo "dc_gain_db_at_vt_$vv = $&gx  (outp = $op1 outn = $on1)"
  if abs($vv) < 0.6
    set gains = ( $gains $&gx )
  end
end
* worst of centre and +/-0.5 V (full scale: 0.29..0.79 V per side at 1.08 V);
* +/-0.62 V (0.29 V on one side at 1.2 V) is printed above for information
let gl = vector(3)
let k = 0
foreach g $gains
  let gl[k] = $g
  let k = k + 1
end
let gmin = minimum(gl)
echo "dc_gain_db = $&gmin"
.endc
.end
