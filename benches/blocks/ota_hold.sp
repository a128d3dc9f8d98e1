ABISH OTA + CMFB in a hold-like loop: output CM settles to vocm; a 0.5 V differential step settles
* Track (p1): a+/a- on the input, x+/x- on vcmi, outputs shorted by S5 (5 kohm,
*   as a long-L NMOS would be; the open-loop OTA then keeps part of the last held
*   value on its outputs, so the step into hold is 0.5 V to about 0.9 V).
* Hold (p2): a+/a- on the outputs (flip-around, Cs = 2 pF), x+ drives inn, x- inp.
* The input alternates +0.5 V / -0.5 V differential from sample to sample.
* Figures: cm_err_mv = output CM - vocm at the end of a hold (cm_track_err_mv: at the
*   end of track); settle_ns = from p2 rising to the last time the differential
*   output is 0.1 mV away from its end-of-hold value; slew_vus = largest slope of
*   the differential output in that hold (per side: half); vd_end = held value for
*   +0.5 V in; idd_ua = OTA supply current.
* Bench-only parts: the ideal switches (S*), the bias sink, the sources, the
*   decoupling caps and the x-node parasitic estimate (0.45 pF).
* vocm and vcmi come from rppd dividers off vdd; the supply ramps from 0 in 1 us.
.include ../../cells/abish_ota.sp
.include ../../cells/abish_cmfb.sp
.options method=gear reltol=1e-4

.param vddl={vdd-0.04}
.param tper=200n
Vdd vdd 0 PWL(0 0 1u {vdd})
Vbdd vddo 0 PWL(0 0 1u {vdd})
* bias sink, ramped with the supply: 10 uA at 1.2 V, 6.5 uA at 1.08 V (0.65 x,
* the slow corners), 13.5 uA at 1.32 V (fast corners)
.param ibias={10u*(1 + 2.9*(vdd - 1.2))}
Ib ib 0 PWL(0 0 1u {ibias})
* vocm = vdd/2 and vcmi = vdd/4 from kit resistors (about 10 kohm total each)
XRO1 vdd vocm 0 rppd w=1u l=20u
XRO2 vocm 0 0 rppd w=1u l=20u
XRI1 vdd vm1 0 rppd w=1u l=10u
XRI2 vm1 vm2 0 rppd w=1u l=10u
XRI3 vm2 vcmi 0 rppd w=1u l=10u
XRI4 vcmi 0 0 rppd w=1u l=10u
CDO vocm 0 10p
CDI vcmi 0 10p

* phases: p1 high 0..95 ns, p2 high 100..195 ns of each 200 ns, 0.5 ns edges, via 50 ohm
Vp1 p1s 0 PULSE(0 {vddl} 1.5u 0.5n 0.5n 95n {tper})
Vp1b p1bs 0 PULSE({vddl} 0 1.5u 0.5n 0.5n 95n {tper})
Vp2 p2s 0 PULSE(0 {vddl} 1.6u 0.5n 0.5n 95n {tper})
Vp2b p2bs 0 PULSE({vddl} 0 1.6u 0.5n 0.5n 95n {tper})
Rp1 p1s p1 50
Rp1b p1bs p1b 50
Rp2 p2s p2 50
Rp2b p2bs p2b 50

* differential input: +/-0.25 V per side around 0.55 V, sign flips every sample
Vinp vinp 0 PULSE(0.3 0.8 1.5u 0.5n 0.5n 199n 400n)
Vinn vinn 0 PULSE(0.8 0.3 1.5u 0.5n 0.5n 199n 400n)

XOTA xn xp outp outn cmfb vbcm ib p1 vddo 0 abish_ota
XCMFB outp outn cmfb vocm vbcm ib p1 p1b p2 p2b vdd 0 abish_cmfb
CLP outp 0 1p
CLN outn 0 1p
* x parasitics (switch junctions, Cs bottom plate): estimate
CXP xp 0 0.45p
CXN xn 0 0.45p
XCSP ap xp cap_cmim w=36.5u l=36.5u
XCSN an xn cap_cmim w=36.5u l=36.5u

* bench-only ideal switches
.model swm sw vt={vddl/2} vh=0.01 ron=50 roff=1e12
S1P vinp ap p1 0 swm
S1N vinn an p1 0 swm
S3P xp vcmi p1 0 swm
S3N xn vcmi p1 0 swm
S4P ap outp p2 0 swm
S4N an outn p2 0 swm
* S5 as a long-L NMOS would be: kilohms, not an ideal short
.model swm5 sw vt={vddl/2} vh=0.01 ron=5k roff=1e12
S5 outp outn p1 0 swm5

.control
tran 0.05n 8.0u 0 0.05n
let vd = v(outp)-v(outn)
let vc = (v(outp)+v(outn))/2
* last hold: p2 from 7.6 us to 7.695 us (sample index 30, 7.6u = 1.6u + 30*200n)
meas tran cm_end find vc at=7.69u
meas tran vocm_end find v(vocm) at=7.69u
meas tran vd_end find vd at=7.69u
let cm_err_mv = (cm_end - vocm_end)*1e3
let err = abs(vd - vd_end)
meas tran t_last when err=1e-4 fall=last from=7.601u to=7.69u
let settle_ns = (t_last - 7.6005u)*1e9
* slew of the differential output in the step (both outputs move, so per side it is half)
let dvd = deriv(vd)
meas tran slew_max max dvd from=7.6005u to=7.63u
let slew_vus = slew_max/1e6
meas tran cm_end_prev find vc at=7.49u
meas tran vbcm_end find v(vbcm) at=7.69u
meas tran cmfb_end find v(cmfb) at=7.69u
meas tran cm_track find vc at=7.59u
let cm_track_err_mv = (cm_track - vocm_end)*1e3
meas tran idd_avg avg i(Vbdd) from=7.4u to=7.8u
let idd_ua = -idd_avg*1e6
echo "cm_err_mv = $&cm_err_mv"
echo "cm_track_err_mv = $&cm_track_err_mv"
echo "vd_end = $&vd_end"
echo "settle_ns = $&settle_ns"
echo "slew_vus = $&slew_vus"
echo "vbcm = $&vbcm_end"
echo "cmfb = $&cmfb_end"
echo "idd_ua = $&idd_ua"
wrdata hold.dat vd vc v(cmfb) v(vbcm)
.endc
.end
