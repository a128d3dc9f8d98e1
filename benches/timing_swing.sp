abish timing_swing: the timing bench with the clock's high level apart from VDD; pin current, sampling instant, function
* benches/timing.sp's run (whole channel on transistors, DC input +FS: 0.80 / 0.30 V through the
* fixture's 500 ohm per side; supply at {vdd} - 10 mV to 3.82 us, ramped to {vdd} + 10 mV by
* 4.12 us; clk rises at 1.3u + k*200n, measured cycles at 3.7 us and 4.3 us, read by abish.window
* from timing_swing.raw as there), with the clock swinging 0..{vclk} in place of 0..{vdd}: the
* project's clock-swing rows take vclk = 1.08 V at ff_hot (VDD = 1.32 V) and 1.32 V at ss_cold
* (VDD = 1.08 V). After the measured cycles the clock is held high from 4.5 us to 5.5 us (a hold
* shorter than the idle detector's T_idle, at least 2 us) and low from 5.5 us to 6.0 us. (Until
* 2026-12-26 every event came 1.4 us later; the timing bench's header says why it moved.)
* Figures of this deck (abish.window adds the timing figures, as in the timing bench):
*   function_mv         |held differential output 2 ns before the end of the 4.3 us hold minus the
*                       differential input (0.5 V)|, mV (the signed value on a comment line)
*   pin_avg_ua          current from the clock source averaged over one running period (4.2 to
*                       4.4 us, edges included), uA
*   pin_peak_ua         its largest magnitude over that period (the edge's charge pulse), uA
*   pin_held_high_na    current from the clock source held high (5.1 to 5.5 us), nA
*   pin_held_low_na     current from the clock source held low (5.8 to 6.0 us), nA
* (Currents out of the source into the pin are positive; printed, no row judges them.)
.include ../cells/abish_th.sp
.include fixture.sp
.param vclk = {vdd}
* unit clock, gated: runs to 4.45 us, held high 4.5 to 5.5 us, low after
VCKU cku 0 PULSE(0 1 1.3u 0.5n 0.5n 99.5n 200n)
VEN en 0 PWL(0 1 4.45u 1 4.4505u 0)
VHOLD hold 0 PWL(0 0 4.5u 0 4.5005u 1 5.5u 1 5.5005u 0)
BCK ckb0 0 V = {vclk} * (v(en) * v(cku) + v(hold))
* series probe: the pin current
Vipin ckb0 ckdrv 0
Vsp srcp 0 DC 0.80
Vsn srcn 0 DC 0.30
.csparam vnom = {vdd}
.save v(clk) v(vdd) v(xdut.vddl) v(xdut.p1) v(xdut.p1b) v(xdut.p1d) v(xdut.p1db) v(xdut.p2) v(xdut.p2b)
+ v(voutp) v(voutn) v(vinp) v(vinn) v(srcp) v(srcn) i(vipin)
.control
let vlo = vnom - 0.01
let vhi = vnom + 0.01
alter @vdd[pwl] = [ 0 0 1u $&vlo 3.82u $&vlo 4.12u $&vhi ]
tran 0.5n 6.0u 0 1n uic
write timing_swing.raw
let vd = v(voutp) - v(voutn)
meas tran held find vd at=4.398u
let function_signed_mv = 1000 * (held - 0.5)
let function_mv = abs(function_signed_mv)
let ipin = i(vipin)
meas tran ip_avg avg ipin from=4.2u to=4.4u
meas tran ip_max max ipin from=4.2u to=4.4u
meas tran ip_min min ipin from=4.2u to=4.4u
meas tran ip_hi avg ipin from=5.1u to=5.5u
meas tran ip_lo avg ipin from=5.8u to=6.0u
let pin_avg_ua = ip_avg * 1e6
let pin_peak_ua = ip_max * 1e6
if abs(ip_min) gt ip_max
  let pin_peak_ua = abs(ip_min) * 1e6
end
let pin_held_high_na = ip_hi * 1e9
let pin_held_low_na = ip_lo * 1e9
echo "# held minus input, signed: $&function_signed_mv mV"
echo "function_mv = $&function_mv"
echo "pin_avg_ua = $&pin_avg_ua"
echo "pin_peak_ua = $&pin_peak_ua"
echo "pin_held_high_na = $&pin_held_high_na"
echo "pin_held_low_na = $&pin_held_low_na"
.endc
.end
