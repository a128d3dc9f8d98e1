* ABISH stress drive, included by benches/stress.sp and benches/core_stress.sp (not a bench on its
* own): the supply, clock and input events under which the device voltages are read.
* The supply ramps from 0 to {vdd} in 1 us (benches/fixture.sp). The clock comes from logic on
* the same supply: it swings 0..v(vdd), so it is high or low from the first instant of the ramp.
* Rising edges at t_k = 0.3u + k*200n (clk high = hold, 100 ns).
*   clkup = 1 (default): clk held HIGH through the ramp until 2.55 us (power-up in hold; the clock
*                   generator forces track once clk has been high for its idle time); the clock
*                   starts on a high plateau, so its first fall is at 2.6 us
*   clkup = 0:      the clock RUNS from t = 0, through the ramp (power-up while clocked)
*   2.7 to 3.4 us   samples t_12..t_15, full scale alternating in sign (the input flips 5 ns into
*                   each track phase); +FS before
*   3.45 to 4.05 us a stop in TRACK (clk low) after the clock has run; rises again at t_19 = 4.1 us
*   4.35 to 4.75 us a stop in HOLD (clk high, 400 ns: a long hold); falls at 4.8 us
*   4.9 to 5.3 us   samples t_23, t_24 after the stops
.param clkup = 1
Vckr ckr 0 PULSE(0 1 0.3u 0.5n 0.5n 99.5n 200n)
Ven en 0 PWL(0 {1 - clkup} 2.55u {1 - clkup} 2.5505u 1 3.45u 1 3.4505u 0 4.05u 0 4.0505u 1 4.35u 1 4.3505u 0 4.75u 0 4.7505u 1)
Vhi hi 0 PWL(0 1 3.45u 1 3.4505u 0 4.35u 0 4.3505u 1 4.75u 1 4.7505u 0)
Bck ckdrv 0 V = v(vdd) * (v(ckr)*v(en) + v(hi)*(1 - v(en)))
* inputs: +FS, then the sign flips 5 ns into every track phase (period 400 ns: alternate
* samples) from 2.605 us on
Vsp srcp 0 PULSE(0.80 0.30 2.605u 0.5n 0.5n 199.5n 400n)
Vsn srcn 0 PULSE(0.30 0.80 2.605u 0.5n 0.5n 199.5n 400n)
