# The clock stopped for 1 ms in track and in hold

Made by `make idle-long` on ada6e7c (the circuit and benches of 10d0354; the local changes then were in docs only), the page written again by `make idle-doc` from those runs once its lookup of the run folders was mended:
`signoff sim CONFIG restart --corner C --at ts=1e-3 --at tmx=10e-9` (benches/restart.sp with both
stops 1 ms long; the core extracted, the other blocks schematic). Each run's figures and notes, as printed:

## ff_hot

```
# stop in track: first -0.499057 V, settled -0.499176 V (input -0.5 V), error 0.1188 mV
# stop in hold: first 0.499138 V, settled 0.499249 V (input +0.5 V), error 0.1108 mV
restart_mv = 0.1188
# idle time: the clock's last rise to p2's fall in the stop in hold, 2.429 us
# wake-up after the supply ramp: every sample from t_3 on within 0.5 mV, 0.9 us after the ramp's end (10 means none)
vmax_v = 1.2828
# stress 1.2828 V vgd of xdut.xcore.x61 at 2403.85 ns
# stress 1.2828 V vgs of xdut.xcore.x181 at 2403.85 ns
# stress 1.2818 V vgs of xdut.xrx.xmkp at 2004800.14 ns
# stress 1.2818 V vgs of xdut.xrx.xmop at 2004800.14 ns
# stress 1.2818 V vgd of xdut.xrx.xmon at 2004800.14 ns
# 325 MOS devices judged
row restart, met on the schematic: 0.1188 mV (at most 0.5) at ff_hot tmx=1e-08 ts=0.001
row restart_device_voltage, met on the schematic: 1.2828 V (at most 1.3) at ff_hot tmx=1e-08 ts=0.001
```

## fs_hot_hv

```
# stop in track: first -0.499213 V, settled -0.499358 V (input -0.5 V), error 0.1446 mV
# stop in hold: first 0.499303 V, settled 0.49944 V (input +0.5 V), error 0.1369 mV
restart_mv = 0.1446
# idle time: the clock's last rise to p2's fall in the stop in hold, 2.369 us
# wake-up after the supply ramp: every sample from t_4 on within 0.5 mV, 1.1 us after the ramp's end (10 means none)
vmax_v = 1.2855
# stress 1.2855 V vgd of xdut.xcore.x61 at 1404.19 ns
# stress 1.2855 V vgs of xdut.xcore.x181 at 1404.19 ns
# stress 1.2839 V vgd of xdut.xrx.xmon at 2004800.20 ns
# stress 1.2839 V vgd of xdut.xrx.xmop at 2004800.20 ns
# stress 1.2839 V vgs of xdut.xrx.xmkp at 2004800.20 ns
# 325 MOS devices judged
row restart, met on the schematic: 0.1446 mV (at most 0.5) at fs_hot_hv tmx=1e-08 ts=0.001
row restart_device_voltage, met on the schematic: 1.2855 V (at most 1.3) at fs_hot_hv tmx=1e-08 ts=0.001
```
