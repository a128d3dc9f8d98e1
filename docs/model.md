# The error and noise model at every corner

Made by `make model-all` on e4f2bc7:
`signoff sim signoff/abish.toml model --corner C` for each corner (benches/model.py; the core
extracted, the other blocks schematic; figures from the model). Each run's notes and figures, as printed:

## tt

```
# model of corner tt: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.456 ns + C_eff 3.084 pF x Ron; Ron(vin) 40.9 ohm at 0.3 V, 50.6 ohm at 0.8 V (measured in circuit); lag over the levels 1.5961..1.5973 ns, fit residual 0.246 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 43.8 ohm (beta 57.13 mA/V2, VT 0.549 V, Vgs 0.948 V); in circuit 40.9 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 47.8 ohm (beta 56.11 mA/V2, VT 0.575 V, Vgs 0.948 V); in circuit 45.5 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 51.9 ohm (beta 54.92 mA/V2, VT 0.597 V, Vgs 0.948 V); in circuit 50.6 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0236 mV + 0.999938 vd -0.0012e-3 vd^2 -0.0002e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2621, +0.1977, +0.1372, +0.0792, +0.0224, -0.0342, -0.0917, -0.1513, -0.2151 mV; the model's static chain meets them within 0.04 uV
# hold loop: beta 0.7813, unity gain 35.2 MHz, PM 72.3 deg, output CM 0.5951 V (vocm 0.6000); slew 29 V/us, settling tau 4.52 ns, 94.1 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 67.7 dB, 68.8 dB, 67.7 dB
# S3 pedestal on x: -3.98 mV from the fast-transition equation (U 2.55 V/ns measured at the gate, C_L 2.58 pF), -5.10 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -39.91 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -52.61 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.6 uV (Cs 2.012 pF, beta 0.781, budget 81); hold phase 116.2 uV (1 kHz..10 GHz, budget 135); total 137.0 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.657 mV sigma at the output (budget 1.3; largest: xm1 0.363, xm2 0.363, xm4a 0.237), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.022 mV (budget 0.8); |mean| + 3 sigma 1.99 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -106.7 dBc, H3 -106.7 dBc (budget -76, in phase)
#   slewing and settling: spur -180.9 dBc, H3 -180.9 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -130.8 dBc, H3 -159.9 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -114.5 dBc, H3 -114.5 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -109.5 dBc, H3 -109.5 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -102.7 dBc (budget -70); whole model SFDR 102.89 dB
model_sfdr64_db = 102.892
# transistors (benches/sine.sp run here): SFDR 101.73 dB, worst spur in bin 29
transistor_sfdr_db = 101.729
sfdr_gap_db = 1.163
# 4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.657 mV, seeds 1/2): SNDR 68.22 dB, SFDR 92.11 dB
# hold.sp: operating point from step 2 (Newton from a 15u power-up's end, 235 nodesets) (benches/holdop.py)
# hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
noise_uvrms = 136.980
hold_noise_uvrms = 116.154
ktc_noise_uvrms = 72.607
offset_sigma_mv = 0.6572
sndr_db = 68.219
```

## ss_cold

```
# model of corner ss_cold: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.818 ns + C_eff 4.704 pF x Ron; Ron(vin) 60.8 ohm at 0.3 V, 84.2 ohm at 0.8 V (measured in circuit); lag over the levels 2.1543..2.1604 ns, fit residual 1.785 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 65.8 ohm (beta 61.39 mA/V2, VT 0.620 V, Vgs 0.868 V); in circuit 60.8 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.0 ohm (beta 57.24 mA/V2, VT 0.635 V, Vgs 0.868 V); in circuit 71.6 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 85.2 ohm (beta 53.46 mA/V2, VT 0.648 V, Vgs 0.868 V); in circuit 84.2 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0115 mV + 0.999941 vd +0.0013e-3 vd^2 -0.0022e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.1685, +0.1275, +0.0874, +0.0496, +0.0132, -0.0226, -0.0589, -0.0970, -0.1376 mV; the model's static chain meets them within 0.09 uV
# hold loop: beta 0.8018, unity gain 29.5 MHz, PM 73.7 deg, output CM 0.5369 V (vocm 0.5400); slew 20 V/us, settling tau 5.39 ns, 91.7 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 70.3 dB, 71.4 dB, 70.3 dB
# S3 pedestal on x: -3.42 mV from the fast-transition equation (U 1.70 V/ns measured at the gate, C_L 2.76 pF), -3.47 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -41.87 mV (slow transition, U 0.50 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -53.44 mV (slow transition, U 0.50 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 60.3 uV (Cs 2.212 pF, beta 0.802, budget 81); hold phase 96.1 uV (1 kHz..10 GHz, budget 135); total 113.4 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.650 mV sigma at the output (budget 1.3; largest: xm2 0.354, xm1 0.354, xm3a 0.242), S3 injection 0.007 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.013 mV (budget 0.8); |mean| + 3 sigma 1.96 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -109.2 dBc, H3 -109.2 dBc (budget -76, in phase)
#   slewing and settling: spur -141.0 dBc, H3 -141.0 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -130.1 dBc, H3 -137.4 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -114.0 dBc, H3 -121.2 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -95.6 dBc, H3 -95.6 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -95.3 dBc (budget -70); whole model SFDR 95.47 dB
model_sfdr64_db = 95.470
# 4096-point model record with noise and mismatch (Ron sigma 0.95 % a side, offset sigma 0.650 mV, seeds 1/2): SNDR 69.85 dB, SFDR 93.52 dB
# hold.sp: operating point from step 2 (Newton from a 15u power-up's end, 235 nodesets) (benches/holdop.py)
# hold_offset.sp: operating point from step 2 (Newton from a 15u power-up's end, 265 nodesets) (benches/holdop.py)
noise_uvrms = 113.440
hold_noise_uvrms = 96.115
ktc_noise_uvrms = 60.253
offset_sigma_mv = 0.6496
sndr_db = 69.848
```

## ss_hot

```
# model of corner ss_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.817 ns + C_eff 3.460 pF x Ron; Ron(vin) 63.9 ohm at 0.3 V, 81.0 ohm at 0.8 V (measured in circuit); lag over the levels 2.0659..2.0683 ns, fit residual 0.504 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 68.4 ohm (beta 44.08 mA/V2, VT 0.538 V, Vgs 0.870 V); in circuit 63.9 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.3 ohm (beta 43.03 mA/V2, VT 0.561 V, Vgs 0.870 V); in circuit 71.9 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 82.6 ohm (beta 41.87 mA/V2, VT 0.581 V, Vgs 0.870 V); in circuit 81.0 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0130 mV + 0.999928 vd -0.0017e-3 vd^2 +0.0020e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.5975, +0.4156, +0.2706, +0.1386, +0.0118, -0.1138, -0.2429, -0.3845, -0.5628 mV; the model's static chain meets them within 0.31 uV
# hold loop: beta 0.7997, unity gain 30.5 MHz, PM 73.6 deg, output CM 0.5402 V (vocm 0.5400); slew 28 V/us, settling tau 5.21 ns, 92.2 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 56.7 dB, 61.4 dB, 56.7 dB
# S3 pedestal on x: -3.27 mV from the fast-transition equation (U 1.60 V/ns measured at the gate, C_L 2.77 pF), -3.47 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -37.49 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -49.89 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 78.8 uV (Cs 2.213 pF, beta 0.800, budget 81); hold phase 126.5 uV (1 kHz..10 GHz, budget 135); total 149.1 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.615 mV sigma at the output (budget 1.3; largest: xm1 0.356, xm2 0.356, xm3a 0.202), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.012 mV (budget 0.8); |mean| + 3 sigma 1.86 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -87.3 dBc, H3 -87.3 dBc (budget -76, in phase)
#   slewing and settling: spur -156.9 dBc, H3 -156.9 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -127.6 dBc, H3 -138.0 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -104.6 dBc, H3 -114.4 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -102.6 dBc, H3 -102.6 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -86.8 dBc (budget -70); whole model SFDR 86.96 dB
model_sfdr64_db = 86.964
# 4096-point model record with noise and mismatch (Ron sigma 0.71 % a side, offset sigma 0.615 mV, seeds 1/2): SNDR 67.42 dB, SFDR 85.83 dB
# hold.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
# hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
noise_uvrms = 149.076
hold_noise_uvrms = 126.536
ktc_noise_uvrms = 78.817
offset_sigma_mv = 0.6151
sndr_db = 67.424
```

## ff_cold

```
# model of corner ff_cold: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.241 ns + C_eff 2.417 pF x Ron; Ron(vin) 30.9 ohm at 0.3 V, 37.1 ohm at 0.8 V (measured in circuit); lag over the levels 1.3232..1.3237 ns, fit residual 0.100 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 33.1 ohm (beta 59.90 mA/V2, VT 0.510 V, Vgs 1.015 V); in circuit 30.9 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 35.7 ohm (beta 59.61 mA/V2, VT 0.544 V, Vgs 1.015 V); in circuit 33.8 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 38.3 ohm (beta 59.03 mA/V2, VT 0.572 V, Vgs 1.015 V); in circuit 37.1 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0334 mV + 0.999938 vd -0.0006e-3 vd^2 +0.0034e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2408, +0.1846, +0.1323, +0.0818, +0.0323, -0.0171, -0.0671, -0.1184, -0.1739 mV; the model's static chain meets them within 0.11 uV
# hold loop: beta 0.7567, unity gain 41.3 MHz, PM 70.2 deg, output CM 0.6557 V (vocm 0.6600); slew 31 V/us, settling tau 3.86 ns, 95.2 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 70.8 dB, 71.6 dB, 70.9 dB
# S3 pedestal on x: -4.72 mV from the fast-transition equation (U 3.57 V/ns measured at the gate, C_L 2.39 pF), -8.20 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -40.02 mV (slow transition, U 1.55 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -53.36 mV (slow transition, U 1.55 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 68.5 uV (Cs 1.812 pF, beta 0.757, budget 81); hold phase 109.7 uV (1 kHz..10 GHz, budget 135); total 129.4 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.703 mV sigma at the output (budget 1.3; largest: xm1 0.375, xm2 0.375, xm3a 0.270), S3 injection 0.012 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.032 mV (budget 0.8); |mean| + 3 sigma 2.14 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -112.0 dBc, H3 -112.0 dBc (budget -76, in phase)
#   slewing and settling: spur -211.3 dBc, H3 -211.3 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -133.4 dBc, H3 -133.4 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -110.2 dBc, H3 -110.2 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -116.8 dBc, H3 -116.8 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -104.4 dBc (budget -70); whole model SFDR 105.14 dB
model_sfdr64_db = 105.136
# 4096-point model record with noise and mismatch (Ron sigma 0.47 % a side, offset sigma 0.704 mV, seeds 1/2): SNDR 68.72 dB, SFDR 92.60 dB
# hold.sp: operating point from step 2 (Newton from a 15u power-up's end, 235 nodesets) (benches/holdop.py)
# hold_offset.sp: operating point from step 2 (Newton from a 15u power-up's end, 265 nodesets) (benches/holdop.py)
noise_uvrms = 129.367
hold_noise_uvrms = 109.727
ktc_noise_uvrms = 68.526
offset_sigma_mv = 0.7036
sndr_db = 68.716
```

## ff_hot

```
# model of corner ff_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.295 ns + C_eff 1.603 pF x Ron; Ron(vin) 39.1 ohm at 0.3 V, 44.8 ohm at 0.8 V (measured in circuit); lag over the levels 1.3624..1.3628 ns, fit residual 0.108 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 41.9 ohm (beta 36.74 mA/V2, VT 0.356 V, Vgs 1.006 V); in circuit 39.1 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 44.1 ohm (beta 37.53 mA/V2, VT 0.401 V, Vgs 1.006 V); in circuit 41.8 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 46.3 ohm (beta 38.12 mA/V2, VT 0.439 V, Vgs 1.006 V); in circuit 44.8 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0313 mV + 0.999746 vd -0.0005e-3 vd^2 -0.0282e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.6712, +0.4906, +0.3304, +0.1792, +0.0318, -0.1155, -0.2665, -0.4266, -0.6075 mV; the model's static chain meets them within 0.09 uV
# hold loop: beta 0.7547, unity gain 47.2 MHz, PM 70.5 deg, output CM 0.7375 V (vocm 0.6600); slew 46 V/us, settling tau 3.37 ns, 95.0 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 58.0 dB, 62.3 dB, 58.0 dB
# S3 pedestal on x: -4.39 mV from the fast-transition equation (U 3.10 V/ns measured at the gate, C_L 2.40 pF), -8.56 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -32.50 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -47.19 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 89.6 uV (Cs 1.813 pF, beta 0.755, budget 81); hold phase 148.9 uV (1 kHz..10 GHz, budget 135); total 173.8 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.677 mV sigma at the output (budget 1.3; largest: xm2 0.378, xm1 0.378, xm3a 0.235), S3 injection 0.014 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.032 mV (budget 0.8); |mean| + 3 sigma 2.06 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -87.8 dBc, H3 -87.8 dBc (budget -76, in phase)
#   slewing and settling: spur -250.0 dBc, H3 -250.0 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -115.1 dBc, H3 -115.1 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -97.0 dBc, H3 -97.0 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -122.0 dBc, H3 -122.0 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -84.9 dBc (budget -70); whole model SFDR 90.91 dB
model_sfdr64_db = 90.908
# 4096-point model record with noise and mismatch (Ron sigma 0.37 % a side, offset sigma 0.677 mV, seeds 1/2): SNDR 66.13 dB, SFDR 89.05 dB
# hold.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
# hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
noise_uvrms = 173.804
hold_noise_uvrms = 148.901
ktc_noise_uvrms = 89.644
offset_sigma_mv = 0.6769
sndr_db = 66.126
```
