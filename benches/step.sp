abish step: held-value settling error after a full-scale differential step, against a hold 3x as long
* Whole channel on transistors. Holds (clk high) at 1.3u + k*200n for 100 ns. The input steps
* 5 ns into track phases: -FS, +FS (hold 20, normal), -FS (hold 21, normal), -FS (hold 22),
* +FS (hold 23, stretched to 300 ns), -FS (hold 25, stretched to 300 ns). The same step after the
* same previous sample is read at the end of a normal hold and of a long one; abish.settle prints
* settle_err_mv, the worse of the two directions.
.include ../cells/abish_th.sp
.include fixture.sp
* regular clock plus a stretch source in series that fills the track phases at 6.0 and 6.4 us,
* edge for edge (their 0.5 ns ramps cancel), so holds 23 and 25 last 300 ns
Vck ckrun 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
Vstretch ckdrv ckrun PWL(0 0 6.0u 0 6.0005u {vdd} 6.1u {vdd} 6.1005u 0 6.4u 0 6.4005u {vdd} 6.5u {vdd} 6.5005u 0)
Vsp srcp 0 PWL(0 0.30 5.205u 0.30 5.206u 0.80 5.405u 0.80 5.406u 0.30 5.805u 0.30 5.806u 0.80 6.205u 0.80 6.206u 0.30)
Vsn srcn 0 PWL(0 0.80 5.205u 0.80 5.206u 0.30 5.405u 0.30 5.406u 0.80 5.805u 0.80 5.806u 0.30 6.205u 0.30 6.206u 0.80)
.save v(voutp) v(voutn)
.control
tran 0.5n 6.65u 0 1n uic
let vd = v(voutp) - v(voutn)
wrdata step.dat vd
.endc
.end
