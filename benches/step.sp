abish step: held-value settling error after a full-scale differential step, and memory of the previous sample
* Whole channel on transistors. Holds (clk high) at 1.3u + k*200n for 100 ns; the input steps
* 5 ns into track phases. Samples held, in order (hold start times):
*   3.9u +FS after -FS   4.1u -FS after +FS   4.3u -FS after -FS
*   4.5u +FS after -FS, held 300 ns           4.9u -FS after +FS, held 300 ns
*   5.3u +FS after -FS   5.5u +FS after +FS
* abish.settle prints settle_err_mv, the worst |difference| of four pairs read 2 ns before each
* hold ends: settling (the same sample after the same previous sample, normal hold against the
* 300 ns hold, both directions), and memory of the previous sample (the same sample after the
* opposite and after the same previous sample, both signs: an error that depends on the last
* sample, e.g. the OTA's stage-1 state reaching x through its input pair's Cgd, shows there).
* The first step comes at the channel's wake-up plus a margin (1.4 us earlier than until
* 2026-12-26): the -FS held from t = 0 is within 0.0094 mV of its settled value by hold 12 at
* ss_hot, the slowest corner to wake (private deck reading every hold, signoff sim, 2026-12-26).
.include ../cells/abish_th.sp
.include fixture.sp
* regular clock plus a stretch source in series that fills the track phases at 4.6 and 5.0 us,
* edge for edge (their 0.5 ns ramps cancel), so the holds from 4.5 and 4.9 us last 300 ns
Vck ckrun 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
Vstretch ckdrv ckrun PWL(0 0 4.6u 0 4.6005u {vdd} 4.7u {vdd} 4.7005u 0 5u 0 5.0005u {vdd} 5.1u {vdd} 5.1005u 0)
Vsp srcp 0 PWL(0 0.30 3.805u 0.30 3.806u 0.80 4.005u 0.80 4.006u 0.30 4.405u 0.30 4.406u 0.80 4.805u 0.80 4.806u 0.30 5.205u 0.30 5.206u 0.80)
Vsn srcn 0 PWL(0 0.80 3.805u 0.80 3.806u 0.30 4.005u 0.30 4.006u 0.80 4.405u 0.80 4.406u 0.30 4.805u 0.30 4.806u 0.80 5.205u 0.80 5.206u 0.30)
.save v(voutp) v(voutn)
.control
tran 0.5n 5.65u 0 1n uic
let vd = v(voutp) - v(voutn)
wrdata step.dat vd
.endc
.end
