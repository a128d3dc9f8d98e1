abish stress: largest |Vgs|, |Vgd|, |Vds| of every MOS, from the supply ramp through the first edges
* Whole channel on transistors. The supply ramps from 0 in 1 us with the clock held low (track);
* the clock starts only at 5 us, after the supply and vddl have settled, so the first edges meet
* a local rail that no clock current has pulled down yet. Inputs: +FS (0.80 / 0.30 V) for the
* first samples, then -FS. Every node is saved; abish.stress reads stress.raw and the expanded
* listing and prints vmax_v, naming the worst device and terminal pair.
.include ../cells/abish_th.sp
.include fixture.sp
Vck ckdrv 0 PULSE(0 {vdd} 5.1u 0.5n 0.5n 99.5n 200n)
Vsp srcp 0 PWL(0 0.80 5.605u 0.80 5.606u 0.30)
Vsn srcn 0 PWL(0 0.30 5.605u 0.30 5.606u 0.80)
.control
listing expand > listing.txt
tran 0.2n 6.2u 0 0.5n uic
write stress.raw
.endc
.end
