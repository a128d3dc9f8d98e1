* ABISH stress drive, included by benches/stress.sp and benches/core_stress.sp (not a bench on its
* own): the supply, clock and input events under which the device voltages are read. Its .control
* block runs before the including deck's: it sets the supply's events (the fixture's Vdd) and the
* deck's end, t_end.
* Rising edges of the running clock at t_k = 0.3u + k*200n (clk high = hold, 100 ns).
*   clkup = 1 (default): the clock comes from logic on the same supply (0..v(vdd)) and is held
*                   HIGH through the supply's ramp (0 to 1 us) until 2.55 us (power-up in hold; the
*                   clock generator forces track once clk has been high for its idle time); the
*                   clock starts on a high plateau, so its first fall is at 2.6 us
*   clkup = 0:      the clock BEFORE the supply (design review V4): the clock comes from logic
*                   already powered (0..1.32 V, the top of the pin's range, at every corner) and
*                   runs from t = 0, with the inputs applied (+FS), while VDD stays at 0 for 1 us
*                   (five periods: the clock receiver settles within the first, and the power
*                   cycle's 5 us off below holds the same state longer); VDD then ramps (1 to 2
*                   us) with the clock running (power-up while clocked). That logic stays powered
*                   through the power cycle: the clock keeps swinging 1.32 V
*   2.7 to 3.4 us   samples t_12..t_15, full scale alternating in sign (the input flips 5 ns into
*                   each track phase); +FS before
* clkup = 1 only (clkup = 0 goes on to its power-down at 3.4 us, clk's fall after t_15):
*   3.45 to 4.05 us a stop in TRACK (clk low) after the clock has run; rises again at t_19 = 4.1 us
*   4.35 to 4.75 us a stop in HOLD (clk high, 400 ns: a long hold); falls at 4.8 us
*   4.9 to 5.3 us   samples t_23, t_24 after the stops; the inputs stay at +FS from 5.2 us
* Both:
*   tdn             POWER-DOWN (design review V3) with the inputs held at +FS (0.80 / 0.30 V) and
*                   the clock running, from clk's fall (the input switches close as the supply
*                   starts to fall; a fall from mid-hold missed F27's state, docs/failures.md F38):
*                   VDD falls from its corner's value to 0 in tfall, stays at 0 for 5 us, ramps up
*                   again in 1 us with the clock running. clkup = 1: tdn = 5.4 us, tfall = 0.5 us,
*                   the clock's high level falling with the supply; clkup = 0: tdn = 3.4 us (the
*                   stops above are the other run's), tfall = 1 us, the clock staying at 1.32 V
*   then            0.5 us more with the clock running (the first samples after the power-up)
.param clkup = 1
.param tlate = {1u * (1 - clkup)}
.param tfall = {clkup > 0.5 ? 0.5u : 1u}
.param tdn = {clkup > 0.5 ? 5.4u : 3.4u}
* the clock's high level: the supply (clkup = 1) or 1.32 V logic (clkup = 0)
.param cklo = {clkup > 0.5 ? 1 : 0}
* the input's sign flips: seven (to 5.2 us) with clkup = 1, two (to 3.2 us) with clkup = 0
.param nflip = {clkup > 0.5 ? 7 : 2}
Vckr ckr 0 PULSE(0 1 0.3u 0.5n 0.5n 99.5n 200n)
* en = 0 stops the clock at hi (the stops, clkup = 1 only)
Ven en 0 PWL(0 {1 - clkup} 2.55u {1 - clkup} 2.5505u 1 3.45u 1 3.4505u {1 - clkup}
+ 4.05u {1 - clkup} 4.0505u 1 4.35u 1 4.3505u {1 - clkup} 4.75u {1 - clkup} 4.7505u 1)
Vhi hi 0 PWL(0 1 3.45u 1 3.4505u 0 4.35u 0 4.3505u 1 4.75u 1 4.7505u 0)
Bck ckdrv 0 V = ({cklo} * v(vdd) + (1 - {cklo}) * 1.32) * (v(ckr)*v(en) + v(hi)*(1 - v(en)))
* inputs: +FS, then the sign flips 5 ns into every track phase (period 400 ns: alternate
* samples) from 2.605 us on, nflip times (-FS samples at t_12, t_14, ...), +FS after
Vsp srcp 0 PULSE(0.80 0.30 2.605u 0.5n 0.5n 199.5n 400n {nflip})
Vsn srcn 0 PULSE(0.30 0.80 2.605u 0.5n 0.5n 199.5n 400n {nflip})
.csparam tlate = {tlate}
.csparam tfall = {tfall}
.csparam tdn = {tdn}
.csparam vnom = {vdd}
.control
* the supply: 0 until tlate, ramp 1 us, power-down at tdn over tfall, off 5 us, ramp 1 us
let t_up = tlate + 1e-6
let t_dn = tdn
let t_off = tdn + tfall
let t_on = t_off + 5e-6
let t_back = t_on + 1e-6
if tlate > 0
  alter @vdd[pwl] = [ 0 0 $&tlate 0 $&t_up $&vnom $&t_dn $&vnom $&t_off 0 $&t_on 0 $&t_back $&vnom ]
else
  alter @vdd[pwl] = [ 0 0 $&t_up $&vnom $&t_dn $&vnom $&t_off 0 $&t_on 0 $&t_back $&vnom ]
end
let t_end = t_back + 0.5e-6
.endc
