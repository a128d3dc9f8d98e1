abish sine: SFDR of 31 cycles in a 64-point coherent record at 5 MS/s, and the supply current
* Whole channel on transistors, 1.0 Vppd differential at 31/64 x 5 MHz = 2.421875 MHz around 0.55 V.
* The record is the held value 2 ns before the end of holds 19..82 (5.198 us + k*200 ns); the
* post script (abish.fft) reads sine.dat and prints sfdr_db and sndr_db. Figure here: idd_ma,
* the mean supply current over the record (5.1 to 17.9 us).
.include ../cells/abish_th.sp
.include fixture.sp
.include sine_input.sp
.save v(voutp) v(voutn) i(vdd)
.control
tran 0.5n 17.92u 0 1n uic
let vd = v(voutp) - v(voutn)
wrdata sine.dat vd
meas tran iavg avg i(vdd) from=5.1u to=17.9u
let idd = -1000 * iavg
echo "idd_ma = $&idd"
.endc
.end
