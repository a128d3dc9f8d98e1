abish stress: largest |Vgs|, |Vgd|, |Vds| of every MOS over power-up, alternating full scale, stops in both phases and a power cycle
* Whole channel on transistors, under the events of benches/stress_drive.sp: power-up with clk
* held high (clkup = 1, the default) or with the clock running (clkup = 0),
* then full-scale samples alternating in sign, a stop in track and a stop in hold after the clock
* has run, and a power-down with the inputs applied and the clock running (VDD to 0 in 0.5 us with
* clkup = 1, in 1 us with clkup = 0), 5 us off and a power-up again. Every node is saved;
* abish.stress reads stress.raw and the expanded listing and prints vmax_v, naming the worst device
* and terminal pair (rows device_voltage, 1.32 V, and device_voltage_budget, 1.30 V, both values
* of clkup). The longer stops (20 us in each phase) are the restart bench's.
* Figure of this deck: repower_mv, |the first held sample that starts at least 2.2 us after the
* supply is back - the sample three periods later| (+FS input), the channel's recovery from the
* power cycle (row power_cycle).
* Largest time step tmx, 1 ns (was 0.5 ns): at ff_cold the events before the power cycle read
* 1.2879 V at 0.5 and at 2 ns, the largest figure the same to 0.1 mV, in half the time at 2 ns;
* but at 2 ns the clkup = 0 run, then with a clock at 1.32 V before the supply, stopped at ss_cold
* ("timestep too small", node clk, at 2.94 us, during the supply ramp: design review V6,
* docs/failures.md F40), and at 1 ns it ran through (signoff sim, 2026-12-26).
.include ../cells/abish_th.sp
.include fixture.sp
.include stress_drive.sp
.param tmx = 1n
.csparam tmx = {tmx}
.control
listing expand > listing.txt
tran 0.2n $&t_end 0 $&tmx uic
write stress.raw
let vd = v(voutp) - v(voutn)
meas tran rp_first find vd at=$&t_rp
meas tran rp_settled find vd at=$&t_rs
let repower_mv = 1000 * abs(rp_first - rp_settled)
let t_rp_us = t_rp * 1e6
echo "# after the power cycle: held $&rp_first V at $&t_rp_us us, settled $&rp_settled V (input +0.5 V)"
echo "repower_mv = $&repower_mv"
.endc
.end
