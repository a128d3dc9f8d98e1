abish stress: largest |Vgs|, |Vgd|, |Vds| of every MOS over power-up, alternating full scale, stops in both phases, the clock before the supply and a power cycle
* Whole channel on transistors, under the events of benches/stress_drive.sp: power-up with clk
* held high (clkup = 1, the default) or with the clock (0..1.32 V) and the inputs present 1 us
* before the supply and the clock running through its ramp (clkup = 0, design review V4); then
* full-scale samples alternating in sign; with clkup = 1 a stop in track and a stop in hold
* after the clock has run; and a power-down with the inputs held and the clock running (VDD to 0
* in 0.5 us with clkup = 1, in 1 us with clkup = 0, from clk's fall; design review V3), 5 us
* off, a power-up again and 0.5 us of clock after it. Every node is saved; abish.stress reads
* stress.raw and the expanded listing and prints vmax_v, naming the worst device and terminal
* pair (rows device_voltage, 1.32 V, and device_voltage_budget, 1.30 V, both values of clkup).
* The longer stops (20 us in each phase) are the restart bench's.
* Largest time step tmx, 1 ns: at 2 ns the clkup = 0 run stopped at ss_cold ("timestep too
* small", node clk, at 2.936 us in a first form whose supply ramped from 2 to 3 us, where the
* supply-collapse detector of commit 383a793 releases the phases; design review V6,
* docs/failures.md F40); 1.5 ns ran through there and saved 7 % of the run's CPU time (signoff
* sim, 2026-12-26). CPU time of a run at 1 ns (signoff sim, one thread, 2026-12-26): clkup = 1
* 111 to 117 s, clkup = 0 109 to 139 s, 20.0 CPU-minutes over the ten runs (with the stops in
* the clkup = 0 run as well, its runs took 163 to 187 s: 24 CPU-minutes in all).
.include ../cells/abish_th.sp
.include fixture.sp
.include stress_drive.sp
.param tmx = 1n
.csparam tmx = {tmx}
.control
listing expand > listing.txt
tran 0.2n $&t_end 0 $&tmx uic
write stress.raw
.endc
.end
