# The clock stopped for 1 ms in track and in hold

Made by `make idle-long` on 4dddc9e with local changes:
`signoff sim CONFIG restart --corner C --at ts=1e-3 --at tmx=10e-9` (benches/restart.sp with both
stops 1 ms long; the core extracted, the other blocks schematic). Each run's figures and notes, as printed:

## ff_hot

```
the run failed (signoff sim exit 0); see build/idle/ff_hot.log
row restart, met on the schematic: 0.126 mV (at most 0.5) at ff_hot tmx=1e-08 ts=0.001
row restart_device_voltage, met on the schematic: 1.2829 V (at most 1.3) at ff_hot tmx=1e-08 ts=0.001
Not a sign-off. Schematic of abish_rx, abish_clkgen, abish_bias, abish_ota, abish_cmfb; runs in build/idle/ff_hot/spec
row restart, met on the schematic: 0.126 mV (at most 0.5) at ff_hot tmx=1e-08 ts=0.001
row restart_device_voltage, met on the schematic: 1.2829 V (at most 1.3) at ff_hot tmx=1e-08 ts=0.001
```

## fs_hot_hv

```
the run failed (signoff sim exit 1); see build/idle/fs_hot_hv.log
row restart, met on the schematic: 0.2315 mV (at most 0.5) at fs_hot_hv tmx=1e-08 ts=0.001
row restart_device_voltage, missed on the schematic: 1.321 V (at most 1.3) at fs_hot_hv tmx=1e-08 ts=0.001
Not a sign-off. Schematic of abish_rx, abish_clkgen, abish_bias, abish_ota, abish_cmfb; runs in build/idle/fs_hot_hv/spec
row restart, met on the schematic: 0.2315 mV (at most 0.5) at fs_hot_hv tmx=1e-08 ts=0.001
row restart_device_voltage, missed on the schematic: 1.321 V (at most 1.3) at fs_hot_hv tmx=1e-08 ts=0.001
```
