abish restart: the first held sample after the clock stopped for 20 us in track and in hold, against the settled value
* Whole channel on transistors. The clock runs from 1.3 us (rising edges t_k = 1.3u + k*200n,
* clk high = hold); it stops twice, each time for 20 us, with full-scale inputs:
*   in track: from 3.25 us (mid-track after t_9) to 23.25 us; the input flips from +FS to -FS
*             at 13 us, inside the stop; the clock rises again at t_110 = 23.3 us
*   in hold:  from 24.8 us (clk stays high after t_117) to 44.8 us; the input flips back to +FS at
*             35 us, inside the stop; the clock falls at 44.8 us and rises at t_218 = 44.9 us
* (times for the parameter ts = 20 us, each stop's length; every event after the first stop
* moves with it)
* A clock that stops high is a hold the channel does not keep: the clock generator forces track
* once the clock has been high for its idle time (cells/abish_clkgen.sp), so the first sample
* after either stop follows a track phase.
* Each held value is read 2 ns before its hold ends. Figures:
*   restart_mv   the larger |first held sample after a restart - the settled value|, the
*                settled value being the fifth sample after the restart of the same input
*   (printed, not rows: each stop's two values, the idle time (the clock's last rise to p2's
*   fall in the stop in hold), and the wake-up after the supply ramp: the
*   first sample of the first ten, all +FS, from which every later one is within 0.5 mV of the
*   settled +FS value)
* Every node is saved: abish.stress (post) reads restart.raw and the expanded listing and prints
* vmax_v, the largest |Vgs|, |Vgd|, |Vds| of any MOS over both stops and restarts.
.include ../cells/abish_th.sp
.include fixture.sp
* clock: three bursts of the square wave (PULSE with a count: no edges, and no breakpoints,
* while stopped) and Vhi, the level held through the stop in hold, in series: Vhi rises while
* the last pulse before that stop falls (their 0.5 ns ramps cancel in the sum) and falls as the
* clock's next falling edge. (A behavioural source, vdd x min(1, sum), stopped ngspice with
* "timestep too small" at node clk: docs/failures.md F28.)
Vb1 ckdrv ck2 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n 10)
Vb2 ck2 ck3 PULSE(0 {vdd} {3.3u + ts} 0.5n 0.5n 99.5n 200n 8)
Vb3 ck3 ck4 PULSE(0 {vdd} {4.9u + 2*ts} 0.5n 0.5n 99.5n 200n 6)
Vhi ck4 0 PWL(0 0 {4.8u + ts} 0 {4.8005u + ts} {vdd} {4.7995u + 2*ts} {vdd} {4.8u + 2*ts} 0)
Vsp srcp 0 PWL(0 0.80 {3.25u + ts/2} 0.80 {3.251u + ts/2} 0.30 {4.75u + 1.5*ts} 0.30 {4.751u + 1.5*ts} 0.80)
Vsn srcn 0 PWL(0 0.30 {3.25u + ts/2} 0.30 {3.251u + ts/2} 0.80 {4.75u + 1.5*ts} 0.80 {4.751u + 1.5*ts} 0.30)
* ts: the length of each stop (20 us here; 1 ms in the long-stop record outside CI, which also
* sets the largest time step tmx: no edge falls inside a stop). tmx 2 ns: at 10 ns ngspice stopped
* ("timestep too small", node clk) on a clock edge after a long step, at tt and ff_cold, once the
* clock pin fed the receiver's RC (docs/failures.md F28); at 5 ns it stopped at the idle
* detector's flip at ff_hot (27.12 us) with the OTA's currents at two thirds (F46), and at
* tt (27.84 us) with the keeper's bias widened besides (F40's stop; F46); 2 ns ran through.
.param ts = 20u tmx = 2n
.csparam ts = {ts}
.csparam tmx = {tmx}
.csparam vnom = {vdd}
.control
let t_end = 6.05e-6 + 2*ts
let t_max = tmx
let at_tf = 3.398e-6 + ts
let at_ts = 4.398e-6 + ts
let at_hf = 4.998e-6 + 2*ts
let at_hs = 5.998e-6 + 2*ts
* the idle time: the last rise before the stop in hold (4.7 us + ts) to p2's mid-fall, when the
* clock generator forces track (printed, not a row; the clock generator's header quotes it)
let at_ih = 4.72e-6 + ts
let vhalf = 0.478 * vnom
listing expand > listing.txt
tran 0.5n $&t_end 0 $&t_max uic
write restart.raw
let vd = v(voutp) - v(voutn)
* after the stop in track: first sample t_110 (hold 23.3 to 23.4 us), settled t_115
meas tran t_first find vd at=$&at_tf
meas tran t_settled find vd at=$&at_ts
* after the stop in hold: first sample t_218 (hold 44.9 to 45.0 us), settled t_223
meas tran h_first find vd at=$&at_hf
meas tran h_settled find vd at=$&at_hs
let et = abs(t_first - t_settled)
let eh = abs(h_first - h_settled)
let e = vector(2)
let e[0] = et
let e[1] = eh
let emv = 1000 * vecmax(e)
let etmv = 1000 * et
let ehmv = 1000 * eh
echo "# stop in track: first $&t_first V, settled $&t_settled V (input -0.5 V), error $&etmv mV"
echo "# stop in hold: first $&h_first V, settled $&h_settled V (input +0.5 V), error $&ehmv mV"
echo "restart_mv = $&emv"
meas tran t_idle_end when v(xdut.p2)=$&vhalf fall=1 td=$&at_ih
let t_idle_us = (t_idle_end - at_ih + 20e-9) * 1e6
echo "# idle time: the clock's last rise to p2's fall in the stop in hold, $&t_idle_us us"
* wake-up from the supply: samples t_0..t_9 (+FS, the clock started 0.3 us after the ramp) against
* the settled +FS value; the first sample from which every later one is within 0.5 mV
let hp = vector(10)
let k = 0
while k < 10
  let tk = 1.398e-6 + k*200e-9
  meas tran pwr_sample_v find vd at=$&tk
  let hp[$&k] = pwr_sample_v
  let k = k + 1
end
let dev = 1000*abs(hp - h_settled)
let wk = 10
let k = 9
let done = 0
while k >= 0
  if done = 0
    if dev[$&k] <= 0.5
      let wk = k
    else
      let done = 1
    end
  end
  let k = k - 1
end
let wake_us = 0.3 + wk*0.2
echo "# wake-up after the supply ramp: |sample - settled| (mV) for t_0..t_9: $&dev"
echo "# wake-up after the supply ramp: every sample from t_$&wk on within 0.5 mV, $&wake_us us after the ramp's end (10 means none)"
.endc
.end
