abish offset: differential output offset including pedestal, zero differential input
* Whole channel on transistors; mismatch comes from the run's seed. Both inputs at 0.55 V through
* 500 ohm. abish.offset prints offset_mv, the signed mean of the held value 2 ns before the end
* of holds 9..12 (3.198 us + k*200 ns, 2.2 us after the supply ramp). Four holds (eight until the
* CI runs of 143f036 and e059148, 31 min wall): 40 seeds of this deck are half of CI's
* simulation time, and a held value without noise repeats from hold to hold within microvolts.
* The holds were 19..22 (5.2 us) until the CMFB's keeper made the channel wake within 0.9 us of
* the ramp (restart bench): at ss_cold two seeds read the same offset to 0.1 uV at holds 9..12
* as at 19..22 (signoff sim offset --corner ss_cold --samples 2, 2026-12-26: -0.4101 and
* +0.5922 mV at both), and the run is a third shorter.
.include ../cells/abish_th.sp
.include fixture.sp
Vck ckdrv 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
Vsp srcp 0 DC 0.55
Vsn srcn 0 DC 0.55
.save v(voutp) v(voutn)
.control
tran 0.5n 4.02u 0 1n uic
let vd = v(voutp) - v(voutn)
wrdata offset.dat vd
.endc
.end
