abish core_stress: largest |Vgs|, |Vgd|, |Vds| of every MOS of the drawn core, in the whole channel
* The drawn core (abish_core, extracted when its layout exists: signoff supplies it) in the
* channel top cells/abish_th.sp, with the other blocks from their schematics in cells/ (they are
* not drawn), under the same events as benches/stress.sp (benches/stress_drive.sp): power-up
* with clk held high (clkup = 1) or with the clock running (clkup = 0), alternating full-scale
* samples, stops in track and in hold.
* abish.stress judges only the core's devices (names under xdut.xcore.).
.include ../cells/abish_th.sp
.include ../cells/abish_rx.sp
.include ../cells/abish_clkgen.sp
.include ../cells/abish_bias.sp
.include ../cells/abish_ota.sp
.include ../cells/abish_cmfb.sp
.include fixture.sp
.include stress_drive.sp
.control
listing expand > listing.txt
tran 0.2n 5.32u 0 0.5n uic
write stress.raw
.endc
.end
