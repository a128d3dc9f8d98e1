abish loop: phase margins of the channel's differential and common-mode loops, in hold or in track
* Whole channel on transistors with the clock held: trk = 0 holds clk high (hold: p2 on, S4 closes
* voutp -> ap -> Cs -> xp), trk = 1 holds it low (track: p1, p1d on; S3 holds x at vcmi, the
* input switches drive plate a, S5 shorts the outputs, the OTA's XMRS shorts stage 1 and the
* CMFB's refresh caps sit beside its sense caps on cmfb). Loaded by the next stage's 1 pF per side.
* In track no differential loop is closed (x is held by S3, the outputs are shorted): only the
* CM loop is measured there. signoff sets trk by a row's `at` (benches/holdop.py, which runs this
* deck, sets this deck's trk line from it); the default is hold.
* The loop is broken at each OTA output by Tian's
* method: a series voltage source from the OTA output (ota_op) to the channel output (voutp) and a
* shunt current source into ota_op, both driven differentially (DM) or in common (CM).
*   Tv = -v(ota_op)/v(voutp) with the voltage source on;  Ti = (1 - i(V))/i(V) with the current on
*   (of the 1 A injected into ota_op, i(V) flows on to the channel side and 1 - i(V) into the OTA)
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2);  phase margin = 180 deg + arg T at |T| = 1
* (tests/test_loop_formula.py runs these lines, and those of benches/inner_loops.py and
* benches/model/hold.sp, on a two-pole loop whose margin is known in closed form)
* (Middlebrook's general result, as used by Tian et al., "Striving for small-signal stability",
* IEEE Circuits and Devices Magazine, 2001). This deck connects the channel's blocks as
* cells/abish_th.sp does, with the two injection points added and the wire loads copied:
* tests/test_benches.py compares the two files' instance and wire-load lines and fails on any
* difference other than those injection points. benches/inner_loops.py reuses this circuit.
* CM margin: the CM sweep starts at 10 Hz, so that a slower CM loop of higher gain (a keeper
* amplifier on cmfb) still crosses 0 dB inside it; the margin is read at the first and at the
* last falling 0 dB crossing, both printed, and cm_pm_deg is the smaller (the same figure when
* the gain crosses once). Each margin is taken in (-180, 180] deg.
* DC paths (this deck and benches/model.py, which reuses its circuit; noiseless, noisy=0). Hold:
* x to plate a shifted by the charge Cs holds at the sampled input 0.55 V +- sd/2 (vcmi - 0.55 V
* at sd = 0, as here); Cb of each S4 bootstrap to vddl; cmfb to the level the SC CMFB settles to
* (vbcm + output CM - vocm). Without them the hold operating point has floating nodes. Their
* values are set against leakage and corner, each with one value for the operating point and
* another (ac=) for the ac and noise runs: x 1 Mohm at DC (about 300 pA of leakage on x at ff_hot
* moves it 0.3 mV; 100 Mohm left it 30 mV over its target, F36) and 100 Mohm in the ac runs
* (corner with the 2.6 pF on x about 600 Hz, as released); Cb 10 Mohm at DC, 1 Gohm in the ac
* runs; cmfb 10 Mohm (the output PMOS gates' 1.5 pF: corner about 11 kHz, CM only, three decades
* below the CM loop's unity gain). At 1 Gohm the output PMOS gates' tunnelling current (about
* 0.14 nA) held cmfb near vbcm and put the output CM of the operating point at 0.46 V in place of
* vocm = 0.6 V (tt); at 1 Mohm the output CM at ff_hot fell from 0.7252 to 0.6607 V (signoff sim,
* 2026-12-26) and the corner rises to about 110 kHz, two decades below the CM loop's unity gain
* in place of three, so cmfb keeps 10 Mohm in both.
* The smaller DC values also let the power-up of benches/holdop.py's second step settle x and Cb
* within its 15 us (x: 1 Mohm x 2.6 pF, 2.6 us).
* Track: S3 drives x and the input switches drive plate a; the input bootstraps are on, so their
* Cb floats as S4's does in hold: each gets the same path to vddl (10 Mohm at DC, 1 Gohm in ac). A
* bootstrap that is off has its Cb driven (XM3 holds the top plate at vddl, XM4 the bottom plate
* at ground), so its path is opened (1e15 ohm), as is x's in track: each phase has only the paths
* it needs, and the hold circuit is the one the released figures came from. (With the input
* bootstraps' paths left in hold, where they carry no current, ngspice took another hold operating
* point at ss_cold: output CM 0.435 V in place of 0.537 V, S4's Cb at 0.63 V.) cmfb: in hold it
* floats on the sense caps (the CMFB's keeper senses trp/trn, which sit on vocm in hold, so it
* holds no DC information there): the 10 Mohm path. In track the
* keeper (cells/abish_cmfb.sp) drives cmfb from the output CM sensed on trp/trn, which is the DC
* path that the circuit has: cmfb's path is opened (1e15 ohm), so the measured CM loop is the
* keeper's together with the capacitive one. The refresh caps' plates and plate a are driven in
* both phases.
.param trk = 0
Vdd vdd 0 {vdd}
Vck clk 0 {vdd*(1-trk)}
Vsp vinp 0 0.55
Vsn vinn 0 0.55
Xrx clk ck vddl vdd 0 abish_rx
Xclk ck p1 p1b p1d p1db p2 p2b vddl vdd 0 abish_clkgen
Xbias ibias vcmi vocm vdd 0 abish_bias
Xcore vinp vinn xp xn voutp voutn vcmi p1 p1b p1d p1db p2 p2b vddl vdd 0 abish_core
Xota xn xp ota_op ota_on cmfb vbcm ibias p1 vdd 0 abish_ota
Xcmfb voutp voutn cmfb vocm vbcm ibias p1 p1b p2 p2b vdd 0 abish_cmfb
* wire loads, as in cells/abish_th.sp
Cw_xp xp 0 3f
Cw_xn xn 0 3f
Cw_clk clk 0 20f
Cw_ck ck 0 4f
Cw_op voutp 0 6f
Cw_on voutn 0 6f
Cw_p1 p1 0 80f
Cw_p1b p1b 0 80f
Cw_p1d p1d 0 30f
Cw_p1db p1db 0 30f
Cw_p2 p2 0 60f
Cw_p2b p2b 0 60f
Cw_vddl vddl 0 60f
Cw_vcmi vcmi 0 40f
Cw_vocm vocm 0 60f
Cw_cmfb cmfb 0 10f
Cw_vbcm vbcm 0 10f
Cw_ibias ibias 0 50f
XCLp voutp 0 cap_cmim w=25.8u l=25.8u
XCLn voutn 0 cap_cmim w=25.8u l=25.8u
* Tian injection: sv selects the voltage run (1) or the current run (0); cm = +1 for CM, -1 for DM
.param sv = 1 cm = -1
* main = 0 silences these sources while benches/inner_loops.py probes the OTA's inner loops
.param main = 1
Vip ota_op voutp DC 0 AC {main*sv}
Vin ota_on voutn DC 0 AC {main*sv*cm}
Iip 0 ota_op DC 0 AC {main*(1 - sv)}
Iin 0 ota_on DC 0 AC {main*(1 - sv)*cm}
* DC paths; sd is the sampled differential input they stand for (0 here; benches/model.py sweeps it)
Vsd sd 0 0
Rdxp xp xpd r={trk > 0.5 ? 1e15 : 1Meg} ac={trk > 0.5 ? 1e15 : 100Meg} noisy=0
Bdxp xpd 0 V = v(xcore.ap) + v(vcmi) - 0.55 - v(sd)/2
Rdxn xn xnd r={trk > 0.5 ? 1e15 : 1Meg} ac={trk > 0.5 ? 1e15 : 100Meg} noisy=0
Bdxn xnd 0 V = v(xcore.an) + v(vcmi) - 0.55 + v(sd)/2
* Cb of S4's bootstraps (on in hold) and of the input switches' (on in track), each path opened
* (1e15 ohm) in the phase where its bootstrap is off
Rdbp xcore.xs4p.top dbp r={trk > 0.5 ? 1e15 : 10Meg} ac={trk > 0.5 ? 1e15 : 1G} noisy=0
Bdbp dbp 0 V = v(xcore.xs4p.bot) + v(vddl)
Rdbn xcore.xs4n.top dbn r={trk > 0.5 ? 1e15 : 10Meg} ac={trk > 0.5 ? 1e15 : 1G} noisy=0
Bdbn dbn 0 V = v(xcore.xs4n.bot) + v(vddl)
Rdip xcore.xsip.top dip r={trk > 0.5 ? 10Meg : 1e15} ac={trk > 0.5 ? 1G : 1e15} noisy=0
Bdip dip 0 V = v(xcore.xsip.bot) + v(vddl)
Rdin xcore.xsin.top din r={trk > 0.5 ? 10Meg : 1e15} ac={trk > 0.5 ? 1G : 1e15} noisy=0
Bdin din 0 V = v(xcore.xsin.bot) + v(vddl)
Rdcm cmfb dcm r={trk > 0.5 ? 1e15 : 10Meg} noisy=0
Bdcm dcm 0 V = v(vbcm) + (v(voutp) + v(voutn))/2 - v(vocm)
* the idle detector (cells/abish_clkgen.sp) would force track after a clock held high for a few
* microseconds, and an operating point is that clock held for ever: its timer node is held
* discharged, as in the first microseconds of a hold, so the DC state is the hold (it sinks the
* timer's 1 uA charging current from vddl, 1 mV on vddl through its 1 kohm); in track the
* detector holds it discharged itself
Vtidle xclk.tidle 0 0
* start the operating point from the phase that clk holds; the clock generator's gates are set by
* clk alone in either phase (its feedback loops are broken by ckb and by v), so the nodeset only
* shortens the search, and it names the six phase pins alone (none of the generator's inner
* nodes, whose names follow its input stage)
.nodeset v(p1)={0.95*vdd*trk} v(p1d)={0.95*vdd*trk} v(p1b)={0.95*vdd*(1-trk)} v(p1db)={0.95*vdd*(1-trk)}
.nodeset v(p2)={0.95*vdd*(1-trk)} v(p2b)={0.95*vdd*trk}
.control
* Operating point (docs/failures.md F30, F36, F43). signoff runs this deck through
* benches/holdop.py, which sets the optran line below for each of its three steps: Newton from
* ngspice's start; Newton from the end of a 15 us power-up of this circuit (every node set); the
* settled transient fallback, 1 ms in steps of at most 400 ns (F36). It keeps the first that finds
* the point without ngspice's transient fallback and prints which. ngspice keeps the setting
* through each reset, so the four ac runs' operating points are the same. x_dc_mv (hold only) is x
* less its DC path's target: leakage through the 1 Mohm. op_out_cm_v is the output CM, beside the
* channel's transient hold (a private channel deck by a helper: inputs at 0.55 V, read 98 ns into
* hold 24, signoff sim, 2026-12-26; the sine bench prints the same, hold_cm_v, at every corner of
* each CI run) and this deck's hold operating point as released (x on 100 Mohm at DC):
*   corner    transient hold: output CM, x    hold op as released: output CM, x, x_dc_mv
*   tt        0.6117 V, 0.3568 V                0.5938 V, 0.3508 V, 7.0
*   ss_cold   0.5430 V, 0.2625 V                0.5366 V, 0.2588 V, 2.3 (settled fallback)
*   ss_hot    0.5408 V, 0.2607 V                0.5376 V, 0.2618 V, 4.2
*   ff_cold   0.6741 V, 0.4445 V                0.6544 V, 0.4438 V, 9.4
*   ff_hot    0.6859 V, 0.4555 V                0.7252 V, 0.5351 V, 29.9
* (ff_hot: with x on 1 Mohm at DC not x's leakage but cmfb's DC path sets the gap between the op
* and the transient hold there, 60 mV in the CI run of 8c2ead4; open, signoff/pending
* loop_op_ff_hot, docs/failures.md F36)
optran 1 1 1 400n 1m 0
op
echo "# operating point: clk $&v(clk) voutp $&v(voutp) voutn $&v(voutn) vocm $&v(vocm) xp $&v(xp) xn $&v(xn) cmfb $&v(cmfb) vbcm $&v(vbcm)"
let op_out_cm = (v(voutp) + v(voutn))/2
echo "op_out_cm_v = $&op_out_cm"
* the phase as held: clk low is track
let track = v(clk) lt 0.5
set hold = 1
if track
  set hold = 0
end
if $hold eq 1
  let x_dc = 1000*((v(xp) + v(xn))/2 - (v(xpd) + v(xnd))/2)
  echo "x_dc_mv = $&x_dc"
end
* CM loop, both phases: voltage run, current run
alterparam cm = 1
alterparam sv = 1
reset
ac dec 40 10 10g
set pv = $curplot
alterparam sv = 0
reset
ac dec 40 10 10g
set pc = $curplot
let tv_cm = -{$pv}.v(ota_op)/{$pv}.v(voutp)
let ti_cm = (1 - {$pc}.i(vip))/{$pc}.i(vip)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let cm_db = db(t_cm)
let cm_ph = 180/pi*cph(t_cm)
let a0_cm = cm_db[0]
echo "# CM loop: gain $&a0_cm dB at 10 Hz"
meas ac f_cm1 when cm_db=0 fall=1
meas ac ph_cm1 find cm_ph at=f_cm1
meas ac f_cm2 when cm_db=0 fall=last
meas ac ph_cm2 find cm_ph at=f_cm2
let cmpm1 = 180 + ph_cm1
while cmpm1 gt 180
  let cmpm1 = cmpm1 - 360
end
while cmpm1 le -180
  let cmpm1 = cmpm1 + 360
end
let cmpm2 = 180 + ph_cm2
while cmpm2 gt 180
  let cmpm2 = cmpm2 - 360
end
while cmpm2 le -180
  let cmpm2 = cmpm2 + 360
end
let cmpm = cmpm1
if cmpm2 lt cmpm1
  let cmpm = cmpm2
end
let fu_cm1 = f_cm1/1e6
let fu_cm2 = f_cm2/1e6
echo "# CM loop: first 0 dB crossing at $&fu_cm1 MHz, margin $&cmpm1 deg; last at $&fu_cm2 MHz, margin $&cmpm2 deg"
echo "cm_pm_deg = $&cmpm"
* DM loop, hold only (in track S3 holds x and S5 shorts the outputs: no differential loop)
if $hold eq 1
  alterparam cm = -1
  alterparam sv = 1
  reset
  ac dec 40 1k 10g
  set pv = $curplot
  alterparam sv = 0
  reset
  ac dec 40 1k 10g
  set pc = $curplot
  let tv_dm = -{$pv}.v(ota_op)/{$pv}.v(voutp)
  let ti_dm = (1 - {$pc}.i(vip))/{$pc}.i(vip)
  let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
  let dm_db = db(t_dm)
  let dm_ph = 180/pi*cph(t_dm)
  meas ac f_dm when dm_db=0 fall=1
  meas ac ph_dm find dm_ph at=f_dm
  let pm = 180 + ph_dm
  let a0_dm = dm_db[0]
  let fu_dm = f_dm/1e6
  echo "# DM loop: low-frequency gain $&a0_dm dB at 1 kHz, unity at $&fu_dm MHz"
  echo "pm_deg = $&pm"
end
.endc
.end
