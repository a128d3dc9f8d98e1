abish model, sampling network: the drawn core sampling DC levels and ramps, read out in hold
* Block bench of benches/model.py (which replaces the two SIGNOFF_ include lines with the files
* signoff supplies and writes sampling_input.sp, the input schedule, into the run folder).
* The core (extracted when drawn), the clock generator and the bias as in cells/abish_th.sp, with
* its wire loads; the input through 500 ohm per side as in benches/fixture.sp. The OTA is left
* out: an ideal one-pole amplifier (below) stands in for it
* as the readout, so that in hold S4 flips plate a onto an output that holds x at a virtual
* ground, as the OTA does: the differential output read late in each hold is the sampled value
* with the sampling network's errors alone (Cs sees the same voltage in track and in hold, as in
* the channel). Each period samples one level, static or ramping through the sampling instant
* (sampling_input.sp says which), so that the model can separate the static transfer, the lag
* of the sampling network and Ron(vin) of the input switches (v(vinp) - v(ap) over the current
* (v(srcp) - v(vinp))/500 ohm while the input ramps), and S3's pedestal (the step of x across
* p1's fall with a static input, before p1d falls).
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
Vdd vdd 0 PWL(0 0 1u {vdd})
Vck ckdrv 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
Rck ckdrv clk 50
Xrx clk ck vddl vdd 0 abish_rx
Xclk ck p1 p1b p1d p1db p2 p2b vddl vdd 0 abish_clkgen
Xbias ibias vcmi vocm vdd 0 abish_bias
Xcore vinp vinn xp xn voutp voutn vcmi p1 p1b p1d p1db p2 p2b vddl vdd 0 abish_core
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
Cw_ibias ibias 0 50f
* the bias block's load: the OTA's ibias mirror diode (cells/abish_ota.sp XMB0)
XMB0 ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=4
* the readout in place of the OTA: a one-pole transconductance amplifier (0.5 mS a side into
* 2 pF, 2e4 differential at DC through 20 Mohm to a buffered copy of vocm; 80 MHz), so the hold loop settles in
* about 2 ns with no second pole of its own
Evc vcmo 0 vocm 0 1
Gop voutp vcmo xp xn 0.5m
Gon voutn vcmo xn xp 0.5m
Rop voutp vcmo 20Meg
Ron voutn vcmo 20Meg
Cop voutp 0 2p
Con voutn 0 2p
* and its common mode held at vocm (1 mS), as the CMFB holds the OTA's
Bcp voutp 0 I = 1m*((v(voutp) + v(voutn))/2 - v(vcmo))
Bcn voutn 0 I = 1m*((v(voutp) + v(voutn))/2 - v(vcmo))
Rsp srcp vinp 500
Rsn srcn vinn 500
.include sampling_input.sp
.save v(xp) v(xn) v(xcore.ap) v(xcore.an) v(vinp) v(vinn) v(srcp) v(srcn) v(p1) v(p1d) v(p2) v(voutp) v(voutn) v(GATEP) v(GATEN)
.control
* time step at most 0.5 ns (0.2 ns until 2026-12-26: the fits moved by 1 % at most, C_eff
* 2.691 to 2.725 pF at tt, and the bench ran 92 s in place of 120 s)
tran 0.5n TSTOP 0 0.5n uic
wrdata sampling.dat v(xp) v(xn) v(xcore.ap) v(xcore.an) v(vinp) v(vinn) v(srcp) v(srcn) v(p1) v(p1d) v(p2) v(voutp) v(voutn) v(GATEP) v(GATEN)
.endc
.end
