abish timing: sampling instant against the supply, phase timing in the channel, output-valid window, input kickback
* Whole channel on transistors, DC input +FS (0.80 / 0.30 V through the fixture's 500 ohm per
* side), clock from 1.3 us (rises at 1.3u + k*200n: clk high = hold). The supply ramps from 0 to
* {vdd} - 10 mV in 1 us (the fixture's Vdd, its PWL altered below), stays there to 3.82 us, ramps
* over 300 ns to {vdd} + 10 mV and stays. Measured cycles: k = 12 (clk rises at 3.7 us, low
* supply) and k = 15 (4.3 us, high supply, 180 ns after the ramp); both lie past the channel's
* wake-up plus a margin (at ss_hot, the slowest corner to wake, every hold from k = 12 on is
* within 0.01 mV of the settled value with the input held since t = 0; a private deck, signoff
* sim, 2026-12-26), so the hold that ends at clk's fall is settled. (Until 2026-12-26 the cycles
* were k = 19 and 22, 1.4 us later.)
* The deck writes timing.raw; abish.window (post) reads it and prints the figures:
*   clk_p1_lo_ns, clk_p1_hi_ns   clk's mid-rise to p1's mid-fall (the sampling instant)
*   sampling_sens_ps_mv          their difference over the supply step (20 mV), ps/mV
*   p1_p1d_min/max_ns            p1's mid-fall to p1d's mid-fall
*   p1d_p2_min/max_ns            p1d's mid-fall to p2's mid-rise
*   p2_p1_min/max_ns             p2's mid-fall to p1's mid-rise
*   clkf_p2_min/max_ns           clk's mid-fall to p2's mid-fall
*   edge_min_ns, edge_max_ns     10-90 % edges of the six phases at the switch gates (the phase
*                                nets; no series resistance between them and the gates), both ways
*   valid_ns                     clk's mid-fall to the first 0.1 mV move of the held differential
*                                output (hold_drift_uv: its change over the 5 ns before)
*   kick_p_pc, kick_n_pc, kick_pc  charge drawn from each input source over the p1d fall
*   kick_dip_mv                  the input node's largest dip in that window
*   vddl_lo_v, vddl_hi_v         vddl at each supply level
.include ../cells/abish_th.sp
.include fixture.sp
Vck ckdrv 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
Vsp srcp 0 DC 0.80
Vsn srcn 0 DC 0.30
.csparam vnom = {vdd}
.save v(clk) v(vdd) v(xdut.vddl) v(xdut.p1) v(xdut.p1b) v(xdut.p1d) v(xdut.p1db) v(xdut.p2) v(xdut.p2b)
+ v(voutp) v(voutn) v(vinp) v(vinn) v(srcp) v(srcn)
.control
let vlo = vnom - 0.01
let vhi = vnom + 0.01
alter @vdd[pwl] = [ 0 0 1u $&vlo 3.82u $&vlo 4.12u $&vhi ]
tran 0.5n 4.43u 0 1n uic
write timing.raw
.endc
.end
