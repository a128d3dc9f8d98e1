# The channel through a power cycle

Written by `make power-doc` on 5a5345c with local changes from the runs in build/power/
(`make power` makes them): `signoff sim benches/powerdown.toml powerdown --corner C --at tdown=2.6u --at tfall=F`
(benches/blocks/powerdown.sp: the whole channel, the core extracted, +FS held, the clock
running; VDD falls to 0 in F from clk's fall at 2.6 us, stays off 5 us, ramps up in 1 us). The
figures each run printed: vmax_v the largest device voltage over the run, wake1_us and wake2_us
the time after each ramp's end from which every held sample is within 0.5 mV of the last,
first2_mv the first held sample after the second ramp against the last (see the deck's header).

```
powerdown tt tdown=2.6u tfall=0.5u: sv=0.47725..0.49974, wake1_us=-0.002, wake2_us=0.298, first2_mv=22.489, late2_mv=0.0026, last1_mv=499.74, last2_mv=499.74, settled_diff_mv=0.0009, vmax_v=1.1764
powerdown tt tdown=2.6u tfall=1u: sv=0.49959..0.49974, wake1_us=-0.002, wake2_us=0.198, first2_mv=0.146, late2_mv=0.0014, last1_mv=499.74, last2_mv=499.74, settled_diff_mv=0.0009, vmax_v=1.1766
powerdown ss_cold tdown=2.6u tfall=0.5u: sv=0.0301..0.49977, wake1_us=0.198, wake2_us=0.498, first2_mv=467.92, late2_mv=0.0064, last1_mv=499.77, last2_mv=499.77, settled_diff_mv=0.0003, vmax_v=1.0802
powerdown ss_cold tdown=2.6u tfall=1u: sv=0.013771..0.49988, wake1_us=0.198, wake2_us=0.398, first2_mv=486, late2_mv=0.0038, last1_mv=499.77, last2_mv=499.77, settled_diff_mv=0.0003, vmax_v=1.0801
powerdown ss_hot tdown=2.6u tfall=0.5u: sv=0.15557..0.49894, wake1_us=1.598, wake2_us=1.898, first2_mv=343.38, late2_mv=6.5228, last1_mv=498.2, last2_mv=498.94, settled_diff_mv=0.7441, vmax_v=1.0603
powerdown ss_hot tdown=2.6u tfall=1u: sv=0.18295..0.49891, wake1_us=1.598, wake2_us=1.798, first2_mv=213.43, late2_mv=3.1532, last1_mv=498.2, last2_mv=498.91, settled_diff_mv=0.7066, vmax_v=1.0603
powerdown ff_cold tdown=2.6u tfall=0.5u: sv=0.49979..0.49983, wake1_us=-0.002, wake2_us=0.098, first2_mv=0.0218, late2_mv=0.0002, last1_mv=499.81, last2_mv=499.81, settled_diff_mv=0, vmax_v=1.2893
powerdown ff_cold tdown=2.6u tfall=1u: sv=0.49981..0.49983, wake1_us=-0.002, wake2_us=0.198, first2_mv=0.0103, late2_mv=0.0001, last1_mv=499.81, last2_mv=499.81, settled_diff_mv=0, vmax_v=1.2894
powerdown ff_hot tdown=2.6u tfall=0.5u: sv=0.49791..0.50095, wake1_us=0.798, wake2_us=0.898, first2_mv=0.0291, late2_mv=0.0049, last1_mv=499.25, last2_mv=499.25, settled_diff_mv=0.002, vmax_v=1.2846
powerdown ff_hot tdown=2.6u tfall=1u: sv=0.49798..0.50095, wake1_us=0.798, wake2_us=0.798, first2_mv=0.0647, late2_mv=0.0041, last1_mv=499.25, last2_mv=499.25, settled_diff_mv=0.0019, vmax_v=1.2846
```
