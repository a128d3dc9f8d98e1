abish ripple: SFDR of the sine record with 10 mV of 1 MHz ripple on the supply
* Outside CI (make ripple, benches/ripple.toml): the sine bench's record (benches/sine.sp) with
* the fixture's Vrip set to 10 mV at 1 MHz from 1 us, when the supply has ramped. A
* power-management chip's core supply carries such ripple; it reaches the sampling instant
* through vddl and the clock generator (the row sampling_sensitivity), and the OTA and bias
* through their supply rejection. 1 MHz is not coherent with the record: its sidebands at
* fin +- 1 MHz fall between bins and spread, which abish.fft counts as spurs like any other.
.include ../cells/abish_th.sp
.include fixture.sp
.include sine_input.sp
.save v(voutp) v(voutn)
.control
alter @vrip[sin] = [ 0 0.01 1e6 1e-6 ]
tran 0.5n 17.92u 0 1n uic
let vd = v(voutp) - v(voutn)
wrdata ripple.dat vd
.endc
.end
