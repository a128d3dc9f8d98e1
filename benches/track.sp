abish track: held differential output against a differential DC staircase, five levels -FS..+FS
* Whole channel on transistors. Each level stands for two clock periods; the held value is read
* 2 ns before the end of the second hold. Figure: error_mv, the worst |held - input| of the five.
* The staircase starts at the channel's wake-up plus a margin (1.4 us earlier than until
* 2026-12-26): its first reading, hold 13 at -FS held since t = 0, is within 0.0044 mV of the
* settled value at ss_hot, the slowest corner to wake, and within 0.0005 mV at the other four
* (a private deck reading every hold after the supply ramp, signoff sim, 2026-12-26).
.include ../cells/abish_th.sp
.include fixture.sp
* clock: first rising edge (hold) at 1.3 us, then every 200 ns; hold k spans 1.3u + k*200n + [0, 100n]
Vck ckdrv 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
* staircase: level j = -0.5 + 0.25 j V differential from 3.605 us + j*400 ns (5 ns into a track
* phase; level 0 from t = 0)
Vsp srcp 0 PWL(0 0.30 4.005u 0.30 4.006u 0.425 4.405u 0.425 4.406u 0.55 4.805u 0.55 4.806u 0.675 5.205u 0.675 5.206u 0.80)
Vsn srcn 0 PWL(0 0.80 4.005u 0.80 4.006u 0.675 4.405u 0.675 4.406u 0.55 4.805u 0.55 4.806u 0.425 5.205u 0.425 5.206u 0.30)
.save v(voutp) v(voutn)
.control
tran 0.5n 5.65u 0 1n uic
let vd = v(voutp) - v(voutn)
* end of the second hold of level j: 1.3u + (13 + 2j)*200n + 98n
meas tran h0 find vd at=3.998u
meas tran h1 find vd at=4.398u
meas tran h2 find vd at=4.798u
meas tran h3 find vd at=5.198u
meas tran h4 find vd at=5.598u
let e = vector(5)
let e[0] = abs(h0 + 0.50)
let e[1] = abs(h1 + 0.25)
let e[2] = abs(h2)
let e[3] = abs(h3 - 0.25)
let e[4] = abs(h4 - 0.50)
let emv = 1000 * vecmax(e)
echo "# held levels (V) for -0.5 -0.25 0 0.25 0.5: $&h0 $&h1 $&h2 $&h3 $&h4"
echo "error_mv = $&emv"
.endc
.end
