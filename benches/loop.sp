abish loop: phase margin of the differential and the common-mode loop in the hold configuration
* Whole channel on transistors, clock held high (hold: p2 on, S4 closes voutp -> ap -> Cs -> xp),
* loaded by the next stage's 1 pF per side. The loop is broken at each OTA output by Tian's
* method: a series voltage source from the OTA output (ota_op) to the channel output (voutp) and a
* shunt current source into ota_op, both driven differentially (DM) or in common (CM).
*   Tv = -v(ota_op)/v(voutp) with the voltage source on;  Ti = -(1 - i(V))/i(V) with the current on
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2);  phase margin = 180 deg + arg T at |T| = 1
* (Middlebrook's general result, as used by Tian et al., "Striving for small-signal stability",
* IEEE Circuits and Devices Magazine, 2001). This deck connects the channel's blocks as
* cells/abish_th.sp does, with the two injection points added and the wire loads copied:
* tests/test_benches.py compares the two files' instance and wire-load lines and fails on any
* difference other than those injection points. benches/inner_loops.py reuses this circuit.
* DC paths (this deck and benches/model.py, which reuses its circuit; noiseless, noisy=0): x to
* plate a shifted by the charge Cs holds at the sampled input 0.55 V +- sd/2 (vcmi - 0.55 V at
* sd = 0, as here); Cb of each S4 bootstrap to vddl; cmfb to the level the SC CMFB settles to
* (vbcm + output CM - vocm). Without them the hold operating point has floating nodes. Their
* values are set against leakage and corner: x 100 Mohm (corner with the 2.6 pF on x about
* 600 Hz; about 60 pA of leakage on x moves it 6 mV), cmfb 10 Mohm (the output PMOS gates'
* 1.5 pF: corner about 11 kHz, CM only, three decades below the CM loop's unity gain). At
* 1 Gohm the output PMOS gates' tunnelling current (about 0.14 nA) held cmfb near vbcm and put
* the output CM of the operating point at 0.46 V in place of vocm = 0.6 V (tt).
Vdd vdd 0 {vdd}
Vck clk 0 {vdd}
Vsp vinp 0 0.55
Vsn vinn 0 0.55
Xrx clk ck vddl vdd 0 abish_rx
Xclk ck p1 p1b p1d p1db p2 p2b vddl vdd 0 abish_clkgen
Xbias ibias vcmi vocm vdd 0 abish_bias
Xcore vinp vinn xp xn voutp voutn vcmi p1 p1b p1d p1db p2 p2b vddl vdd 0 abish_core
Xota xn xp ota_op ota_on cmfb vbcm ibias p1 vdd 0 abish_ota
Xcmfb voutp voutn cmfb vocm vbcm p1 p1b p2 p2b vdd 0 abish_cmfb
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
Rdxp xp xpd 100Meg noisy=0
Bdxp xpd 0 V = v(xcore.ap) + v(vcmi) - 0.55 - v(sd)/2
Rdxn xn xnd 100Meg noisy=0
Bdxn xnd 0 V = v(xcore.an) + v(vcmi) - 0.55 + v(sd)/2
Rdbp xcore.xs4p.top dbp 1G noisy=0
Bdbp dbp 0 V = v(xcore.xs4p.bot) + v(vddl)
Rdbn xcore.xs4n.top dbn 1G noisy=0
Bdbn dbn 0 V = v(xcore.xs4n.bot) + v(vddl)
Rdcm cmfb dcm 10Meg noisy=0
Bdcm dcm 0 V = v(vbcm) + (v(voutp) + v(voutn))/2 - v(vocm)
* the idle detector (cells/abish_clkgen.sp) would force track after a clock held high for a few
* microseconds, and an operating point is that clock held for ever: its timer node is held
* discharged, as in the first microseconds of a hold, so the DC state is the hold (it sinks the
* timer's 1 uA charging current from vddl, 1 mV on vddl through its 1 kohm)
Vtidle xclk.tidle 0 0
* start the operating point from the hold state (clk high: p2 on, p1 and p1d off); the clock
* generator's gates are set by clk alone there, the nodeset only shortens the search (its node
* names are those of cells/abish_clkgen.sp: ckb, nidle the idle detector's output, x = p1's
* logic, v the delayed clk, n2 = p2's logic; ck is the receiver's output)
.nodeset v(p1)=0 v(p1d)=0 v(p1b)={0.95*vdd} v(p1db)={0.95*vdd} v(p2)={0.95*vdd} v(p2b)=0
.nodeset v(ck)={0.95*vdd} v(xclk.ckb)=0 v(xclk.nidle)={0.95*vdd} v(xclk.x)={0.95*vdd} v(xclk.v)=0 v(xclk.n2)={0.95*vdd}
.control
op
echo "# operating point: voutp $&v(voutp) voutn $&v(voutn) xp $&v(xp) xn $&v(xn) cmfb $&v(cmfb)"
foreach mode -1 1
  alterparam cm = $mode
  alterparam sv = 1
  reset
  ac dec 40 1k 10g
  alterparam sv = 0
  reset
  ac dec 40 1k 10g
end
* plots: ac1 ac2 = DM (voltage, current), ac3 ac4 = CM
let tv_dm = -ac1.v(ota_op)/ac1.v(voutp)
let ti_dm = -(1 - ac2.i(vip))/ac2.i(vip)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -ac3.v(ota_op)/ac3.v(voutp)
let ti_cm = -(1 - ac4.i(vip))/ac4.i(vip)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let dm_db = db(t_dm)
let dm_ph = 180/pi*cph(t_dm)
let cm_db = db(t_cm)
let cm_ph = 180/pi*cph(t_cm)
let f = frequency
meas ac f_dm when dm_db=0 fall=1
meas ac ph_dm find dm_ph at=f_dm
meas ac f_cm when cm_db=0 fall=1
meas ac ph_cm find cm_ph at=f_cm
let pm = 180 + ph_dm
let cmpm = 180 + ph_cm
let a0_dm = dm_db[0]
let a0_cm = cm_db[0]
let fu_dm = f_dm/1e6
let fu_cm = f_cm/1e6
echo "# DM loop: low-frequency gain $&a0_dm dB, unity at $&fu_dm MHz; CM loop: $&a0_cm dB, unity at $&fu_cm MHz"
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cmpm"
.endc
.end
