abish stress: largest |Vgs|, |Vgd|, |Vds| of every MOS, over power-up, alternating full scale and stops in both phases
* Whole channel on transistors, under the events of benches/stress_drive.sp: power-up with clk
* held high (clkup = 1, the default) or with the clock running (clkup = 0), then full-scale
* samples alternating in sign, a stop in track and a stop in hold after the clock has run. Every
* node is saved; abish.stress reads stress.raw and the expanded listing and prints vmax_v, naming
* the worst device and terminal pair (rows device_voltage, 1.32 V, and device_voltage_budget,
* 1.30 V, both values of clkup). The longer stops (20 us in each phase) are the restart bench's.
.include ../cells/abish_th.sp
.include fixture.sp
.include stress_drive.sp
.control
listing expand > listing.txt
tran 0.2n 5.32u 0 0.5n uic
write stress.raw
.endc
.end
