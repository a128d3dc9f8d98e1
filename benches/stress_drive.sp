* ABISH stress drive, included by benches/stress.sp and benches/core_stress.sp (not a bench on its
* own): the supply, clock and input events under which the device voltages are read. Its .control
* block runs before the including deck's: it sets the supply's events (the fixture's Vdd) and the
* times that deck uses (t_end, and t_rp, t_rs for the reading after the power cycle).
* Rising edges of the running clock at t_k = 0.3u + k*200n (clk high = hold, 100 ns).
*   clkup = 1 (default): the clock comes from logic on the same supply (0..v(vdd)) and is held
*                   HIGH through the ramp (0 to 1 us) until 2.55 us (power-up in hold; the clock
*                   generator forces track once clk has been high for its idle time); the clock
*                   starts on a high plateau, so its first fall is at 2.6 us
*   clkup = 0:      the clock RUNS from t = 0, through the ramp (power-up while clocked)
* (The clock before the supply, a clock swinging 1.32 V while VDD is 0, and a clock that stays at
* 1.32 V while the supply falls are not events of this bench: with them the clock receiver's pass
* device holds the pin's level against vddl = 0, 1.3212 and 1.3577 V at ff_cold; open, design
* review V4, docs/failures.md F37.)
*   2.7 to 3.4 us   samples t_12..t_15, full scale alternating in sign (the input flips 5 ns into
*                   each track phase); +FS before
*   3.45 to 4.05 us a stop in TRACK (clk low) after the clock has run; rises again at t_19 = 4.1 us
*   4.35 to 4.75 us a stop in HOLD (clk high, 400 ns: a long hold); falls at 4.8 us
*   4.9 to 5.3 us   samples t_23, t_24 after the stops; the inputs stay at +FS from 5.2 us
*   5.4 us          POWER-DOWN with the inputs applied (+FS: 0.80 / 0.30 V) and the clock running,
*                   from clk's fall (the input switches close as the supply starts to fall):
*                   VDD falls from its corner's value to 0 in tfall (0.5 us with clkup = 1, 1 us
*                   with clkup = 0), the clock's high level with it, stays at 0 for 5 us, ramps
*                   up again in 1 us with the clock running
*   then            the first hold that starts at least 2.2 us after that ramp's end, and the hold
*                   three periods later (the settled value): stress.sp prints repower_mv
.param clkup = 1
.param tfall = {clkup > 0.5 ? 0.5u : 1u}
.param tdn = 5.4u
Vckr ckr 0 PULSE(0 1 0.3u 0.5n 0.5n 99.5n 200n)
Ven en 0 PWL(0 {1 - clkup} 2.55u {1 - clkup} 2.5505u 1 3.45u 1 3.4505u 0
+ 4.05u 0 4.0505u 1 4.35u 1 4.3505u 0 4.75u 0 4.7505u 1)
Vhi hi 0 PWL(0 1 3.45u 1 3.4505u 0 4.35u 0 4.3505u 1 4.75u 1 4.7505u 0)
Bck ckdrv 0 V = v(vdd) * (v(ckr)*v(en) + v(hi)*(1 - v(en)))
* inputs: +FS, then the sign flips 5 ns into every track phase (period 400 ns: alternate
* samples) from 2.605 us on, seven times (the last -FS sample at t_24); +FS from 5.205 us on
Vsp srcp 0 PULSE(0.80 0.30 2.605u 0.5n 0.5n 199.5n 400n 7)
Vsn srcn 0 PULSE(0.30 0.80 2.605u 0.5n 0.5n 199.5n 400n 7)
.csparam tfall = {tfall}
.csparam tdn = {tdn}
.csparam vnom = {vdd}
.control
* the supply: ramp 1 us, power-down at tdn over tfall, off 5 us, ramp 1 us
let t_up = 1e-6
let t_dn = tdn
let t_off = tdn + tfall
let t_on = t_off + 5e-6
let t_back = t_on + 1e-6
alter @vdd[pwl] = [ 0 0 $&t_up $&vnom $&t_dn $&vnom $&t_off 0 $&t_on 0 $&t_back $&vnom ]
* after the power cycle: the first clock rise at least 2.2 us after the ramp's end, read 2 ns
* before that hold ends (t_rp), and three periods later (t_rs, the settled value)
let k_rp = ceil((t_back + 2.2e-6 - 0.3e-6) / 200e-9)
let t_rp = 0.3e-6 + k_rp * 200e-9 + 98e-9
let t_rs = t_rp + 600e-9
let t_end = t_rs + 2e-9
.endc
