abish wake: the held value of every hold from the clock's start after the supply ramp, -FS DC input
* Whole channel on transistors (the fixture's 1 us supply ramp, the clock from 1.3 us as in every
* channel bench), input -FS held from t = 0. Prints, as a comment line, each hold's value read 2 ns
* before its end (1.398 us + k*200 ns, k = 0..20) minus the value of hold 20 (5.3 us), in mV: where
* a channel bench may start its record (benches/sine.sp, track.sp, step.sp, offset.sp, timing.sp).
* Outside CI: `make wake` runs it at the five corners and writes docs/wake.md.
* Figure: wake_us, the time after the ramp's end of the first hold from which every later one
* is within 0.01 mV of hold 20 (the bar the records' start was set against).
.include ../cells/abish_th.sp
.include fixture.sp
Vck ckdrv 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
Vsp srcp 0 DC 0.30
Vsn srcn 0 DC 0.80
.save v(voutp) v(voutn)
.control
tran 0.5n 5.42u 0 1n uic
let vd = v(voutp) - v(voutn)
let hv = vector(21)
let k = 0
while k < 21
  let tk = 1.398e-6 + k*200e-9
  meas tran hs find vd at=$&tk
  let hv[$&k] = hs
  let k = k + 1
end
let dev = 1000*(hv - hv[20])
echo "# held minus hold 20 (mV), holds 0 (1.3 us) to 20 (5.3 us): $&dev"
let wk = 20
let k = 19
let done = 0
while k >= 0
  if done = 0
    if abs(dev[$&k]) <= 0.01
      let wk = k
    else
      let done = 1
    end
  end
  let k = k - 1
end
let wake_us = 0.3 + wk*0.2
echo "wake_us = $&wake_us"
.endc
.end
