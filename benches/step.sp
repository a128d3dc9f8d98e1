abish step: held-value settling error after a full-scale differential step, and memory of the previous sample
* Whole channel on transistors. Holds (clk high) at 1.3u + k*200n for 100 ns; the input steps
* 5 ns into track phases. Samples held, in order (hold start times):
*   5.3u +FS after -FS   5.5u -FS after +FS   5.7u -FS after -FS
*   5.9u +FS after -FS, held 300 ns           6.3u -FS after +FS, held 300 ns
*   6.7u +FS after -FS   6.9u +FS after +FS
* abish.settle prints settle_err_mv, the worst |difference| of four pairs read 2 ns before each
* hold ends: settling (the same sample after the same previous sample, normal hold against the
* 300 ns hold, both directions), and memory of the previous sample (the same sample after the
* opposite and after the same previous sample, both signs: an error that depends on the last
* sample, e.g. the OTA's stage-1 state reaching x through its input pair's Cgd, shows there).
.include ../cells/abish_th.sp
.include fixture.sp
* regular clock plus a stretch source in series that fills the track phases at 6.0 and 6.4 us,
* edge for edge (their 0.5 ns ramps cancel), so the holds from 5.9 and 6.3 us last 300 ns
Vck ckrun 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
Vstretch ckdrv ckrun PWL(0 0 6.0u 0 6.0005u {vdd} 6.1u {vdd} 6.1005u 0 6.4u 0 6.4005u {vdd} 6.5u {vdd} 6.5005u 0)
Vsp srcp 0 PWL(0 0.30 5.205u 0.30 5.206u 0.80 5.405u 0.80 5.406u 0.30 5.805u 0.30 5.806u 0.80 6.205u 0.80 6.206u 0.30 6.605u 0.30 6.606u 0.80)
Vsn srcn 0 PWL(0 0.80 5.205u 0.80 5.206u 0.30 5.405u 0.30 5.406u 0.80 5.805u 0.80 5.806u 0.30 6.205u 0.30 6.206u 0.80 6.605u 0.80 6.606u 0.30)
.save v(voutp) v(voutn)
.control
tran 0.5n 7.05u 0 1n uic
let vd = v(voutp) - v(voutn)
wrdata step.dat vd
.endc
.end
