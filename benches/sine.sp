abish sine: SFDR of 31 cycles in a 64-point coherent record at 5 MS/s, and the supply current
* Whole channel on transistors, 1.0 Vppd differential at 31/64 x 5 MHz = 2.421875 MHz around 0.55 V.
* The record is the held value 2 ns before the end of holds 12..75 (3.798 us + k*200 ns); the
* post script (abish.fft) reads sine.dat and prints sfdr_db and sndr_db. Figure here: idd_ma,
* the mean supply current over the record (3.7 to 16.5 us). Printed, no row: hold_cm_v, the output
* common mode 2 ns before the end of the record's last hold (the transient hold state that the
* loop and model decks' operating points, op_out_cm_v, are compared with).
* The record starts at the channel's wake-up plus a margin: held at DC after the supply ramp
* (ramp's end 1 us, clock from 1.3 us), hold 12 is within 0.0094 mV of the settled value at
* ss_hot, the slowest corner (hold 8 within 0.5 mV), and within 0.0012 mV at tt, ss_cold, ff_cold
* and ff_hot (private deck, every hold from the clock's start, signoff sim, 2026-12-26). Until
* then the record started at hold 19 (5.198 us); a coherent 64-point record of 31 cycles covers
* the same 64 phases of the tone whichever hold it starts at.
.include ../cells/abish_th.sp
.include fixture.sp
.include sine_input.sp
.save v(voutp) v(voutn) i(vdd)
.control
tran 0.5n 16.52u 0 1n uic
let vd = v(voutp) - v(voutn)
wrdata sine.dat vd
meas tran iavg avg i(vdd) from=3.7u to=16.5u
let idd = -1000 * iavg
echo "idd_ma = $&idd"
let vcm = (v(voutp) + v(voutn)) / 2
meas tran hold_cm find vcm at=16.398u
echo "hold_cm_v = $&hold_cm"
.endc
.end
