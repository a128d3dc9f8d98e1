abish core_stress: largest |Vgs|, |Vgd|, |Vds| of every MOS of the drawn core, in the whole channel
* The drawn core (abish_core, extracted when its layout exists: signoff supplies it) in the
* channel top cells/abish_th.sp, with the other blocks from their schematics in cells/ (they are
* not drawn). As benches/stress.sp: the supply ramps from 0 in 1 us with the clock held low
* (track); the clock starts at 5.1 us, after the supply and vddl have settled. Inputs: +FS
* (0.80 / 0.30 V) for the first samples, then -FS from 5.605 us, so both signs meet every phase.
* abish.stress judges only the core's devices (names under xdut.xcore.).
.include ../cells/abish_th.sp
.include ../cells/abish_clkgen.sp
.include ../cells/abish_bias.sp
.include ../cells/abish_ota.sp
.include ../cells/abish_cmfb.sp
.include fixture.sp
Vck ckdrv 0 PULSE(0 {vdd} 5.1u 0.5n 0.5n 99.5n 200n)
Vsp srcp 0 PWL(0 0.80 5.605u 0.80 5.606u 0.30)
Vsn srcn 0 PWL(0 0.30 5.605u 0.30 5.606u 0.80)
.control
listing expand > listing.txt
tran 0.2n 6.2u 0 0.5n uic
write stress.raw
.endc
.end
