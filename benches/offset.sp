abish offset: differential output offset including pedestal, zero differential input
* Whole channel on transistors; mismatch comes from the run's seed. Both inputs at 0.55 V through
* 500 ohm. abish.offset prints offset_mv, the signed mean of the held value 2 ns before the end
* of holds 19..26 (5.198 us + k*200 ns).
.include ../cells/abish_th.sp
.include fixture.sp
Vck ckdrv 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
Vsp srcp 0 DC 0.55
Vsn srcn 0 DC 0.55
.save v(voutp) v(voutn)
.control
tran 0.5n 6.82u 0 1n uic
let vd = v(voutp) - v(voutn)
wrdata offset.dat vd
.endc
.end
