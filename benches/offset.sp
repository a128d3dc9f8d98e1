abish offset: differential output offset including pedestal, zero differential input
* Whole channel on transistors; mismatch comes from the run's seed. Both inputs at 0.55 V through
* 500 ohm. abish.offset prints offset_mv, the signed mean of the held value 2 ns before the end
* of holds 5 and 6 (2.398 us + k*200 ns, 1.4 us after the end of the supply ramp).
* Where the holds lie: at ss_cold, the row's corner, the channel wakes within 0.5 mV of its settled
* held value by the second hold after the clock starts (1.5 us), and within 0.005 mV by hold 5. On
* three seeds (signoff sim offset --corner ss_cold --samples 3, 2026-12-26, the deck that then
* read holds 9..12) the mean of holds 5 and 6 read -1.0211, +0.0755 and -0.5061 mV against
* -1.0185, +0.0786 and -0.5048 mV from holds 9..12: within 0.0031 mV a seed, where a move of
* 0.02 mV a seed is the most the record's start may cost. Until 2026-12-26 the
* deck read holds 9..12 (and 19..22 before the CMFB's keeper made the channel wake within 0.9 us);
* its 40 seeds are the largest share of CI's simulation time, and a held value without noise
* repeats from hold to hold within microvolts.
.include ../cells/abish_th.sp
.include fixture.sp
Vck ckdrv 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
Vsp srcp 0 DC 0.55
Vsn srcn 0 DC 0.55
.save v(voutp) v(voutn)
.control
tran 0.5n 2.62u 0 1n uic
let vd = v(voutp) - v(voutn)
wrdata offset.dat vd
.endc
.end
