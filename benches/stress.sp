abish stress: largest |Vgs|, |Vgd|, |Vds| of every MOS, over power-up, alternating full scale, stops in both phases and a power cycle
* Whole channel on transistors, under the events of benches/stress_drive.sp: power-up with clk
* held high, full-scale samples alternating in sign, a stop in track and a stop in hold after
* the clock has run, the supply falling to 0 and ramping up again with the clock running. Every
* node is saved; abish.stress reads stress.raw and the expanded listing and prints vmax_v, naming
* the worst device and terminal pair (rows device_voltage, 1.32 V, and device_voltage_budget,
* 1.30 V). The longer stops (20 us in each phase) are the restart bench's.
.include ../cells/abish_th.sp
.include fixture.sp
.include stress_drive.sp
.csparam vnom = {vdd}
.control
listing expand > listing.txt
alter @vdd[pwl] = [ 0 0 1u $&vnom 5.2u $&vnom 5.7u 0 5.9u 0 6.9u $&vnom ]
tran 0.2n 7.5u 0 0.5n uic
write stress.raw
.endc
.end
