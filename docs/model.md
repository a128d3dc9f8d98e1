# The error and noise model at every corner

Made by `make model-all` on f7258b4:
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
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2787, +0.2101, +0.1458, +0.0846, +0.0248, -0.0348, -0.0954, -0.1590, -0.2272 mV; the model's static chain meets them within 0.08 uV
# hold loop: beta 0.7814, unity gain 25.7 MHz, PM 88.0 deg, output CM 0.5950 V (vocm 0.6000); slew 31 V/us, settling tau 6.20 ns, 94.1 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 67.2 dB, 68.3 dB, 67.2 dB
# S3 pedestal on x: -3.98 mV from the fast-transition equation (U 2.55 V/ns measured at the gate, C_L 2.58 pF), -5.10 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -39.93 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -52.64 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.6 uV (Cs 2.012 pF, beta 0.781, budget 81); hold phase 122.6 uV (1 kHz..10 GHz, budget 135); total 142.5 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.655 mV sigma at the output (budget 1.3; largest: xm1 0.363, xm2 0.363, xm3a 0.237), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.025 mV (budget 0.8); |mean| + 3 sigma 1.99 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -105.8 dBc, H3 -105.8 dBc (budget -76, in phase)
#   slewing and settling: spur -142.6 dBc, H3 -142.6 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -130.8 dBc, H3 -159.9 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -111.7 dBc, H3 -111.7 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -109.5 dBc, H3 -109.5 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -101.4 dBc (budget -70); whole model SFDR 101.55 dB
model_sfdr64_db = 101.551
# transistors (benches/sine.sp run here): SFDR 99.63 dB, worst spur in bin 29
transistor_sfdr_db = 99.633
sfdr_gap_db = 1.918
# 4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.655 mV, seeds 1/2): SNDR 67.88 dB, SFDR 91.76 dB
# hold.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
# hold_offset.sp: operating point from step 2 (Newton from a 15u power-up's end, 265 nodesets) (benches/holdop.py)
noise_uvrms = 142.475
hold_noise_uvrms = 122.589
ktc_noise_uvrms = 72.602
offset_sigma_mv = 0.6554
sndr_db = 67.876
```

## ss_cold

```
# model of corner ss_cold: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.818 ns + C_eff 4.704 pF x Ron; Ron(vin) 60.8 ohm at 0.3 V, 84.2 ohm at 0.8 V (measured in circuit); lag over the levels 2.1543..2.1604 ns, fit residual 1.785 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 65.8 ohm (beta 61.39 mA/V2, VT 0.620 V, Vgs 0.868 V); in circuit 60.8 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.0 ohm (beta 57.24 mA/V2, VT 0.635 V, Vgs 0.868 V); in circuit 71.6 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 85.2 ohm (beta 53.46 mA/V2, VT 0.648 V, Vgs 0.868 V); in circuit 84.2 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0115 mV + 0.999941 vd +0.0013e-3 vd^2 -0.0022e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2283, +0.1702, +0.1158, +0.0641, +0.0141, -0.0354, -0.0857, -0.1385, -0.1963 mV; the model's static chain meets them within 0.05 uV
# hold loop: beta 0.8019, unity gain 22.0 MHz, PM 91.1 deg, output CM 0.5368 V (vocm 0.5400); slew 21 V/us, settling tau 7.23 ns, 91.7 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 67.8 dB, 68.9 dB, 67.8 dB
# S3 pedestal on x: -3.42 mV from the fast-transition equation (U 1.70 V/ns measured at the gate, C_L 2.76 pF), -3.47 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -41.89 mV (slow transition, U 0.50 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -53.47 mV (slow transition, U 0.50 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 60.2 uV (Cs 2.212 pF, beta 0.802, budget 81); hold phase 100.7 uV (1 kHz..10 GHz, budget 135); total 117.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.646 mV sigma at the output (budget 1.3; largest: xm2 0.354, xm1 0.354, xm4a 0.241), S3 injection 0.007 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.014 mV (budget 0.8); |mean| + 3 sigma 1.95 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -106.4 dBc, H3 -106.4 dBc (budget -76, in phase)
#   slewing and settling: spur -114.0 dBc, H3 -114.0 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -130.1 dBc, H3 -137.4 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -112.8 dBc, H3 -112.8 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -95.6 dBc, H3 -95.6 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -94.4 dBc (budget -70); whole model SFDR 94.72 dB
model_sfdr64_db = 94.720
# 4096-point model record with noise and mismatch (Ron sigma 0.95 % a side, offset sigma 0.646 mV, seeds 1/2): SNDR 69.55 dB, SFDR 92.63 dB
# hold.sp: operating point from step 2 (Newton from a 15u power-up's end, 235 nodesets) (benches/holdop.py)
# hold_offset.sp: operating point from step 2 (Newton from a 15u power-up's end, 265 nodesets) (benches/holdop.py)
noise_uvrms = 117.309
hold_noise_uvrms = 100.656
ktc_noise_uvrms = 60.249
offset_sigma_mv = 0.6459
sndr_db = 69.552
```

## ss_hot

```
# model of corner ss_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.817 ns + C_eff 3.460 pF x Ron; Ron(vin) 63.9 ohm at 0.3 V, 81.0 ohm at 0.8 V (measured in circuit); lag over the levels 2.0659..2.0683 ns, fit residual 0.504 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 68.4 ohm (beta 44.08 mA/V2, VT 0.538 V, Vgs 0.870 V); in circuit 63.9 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.3 ohm (beta 43.03 mA/V2, VT 0.561 V, Vgs 0.870 V); in circuit 71.9 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 82.6 ohm (beta 41.87 mA/V2, VT 0.581 V, Vgs 0.870 V); in circuit 81.0 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0130 mV + 0.999928 vd -0.0017e-3 vd^2 +0.0020e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.5548, +0.3844, +0.2504, +0.1293, +0.0131, -0.1024, -0.2217, -0.3538, -0.5226 mV; the model's static chain meets them within 0.29 uV
# hold loop: beta 0.8000, unity gain 22.3 MHz, PM 89.2 deg, output CM 0.5401 V (vocm 0.5400); slew 30 V/us, settling tau 7.14 ns, 92.2 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 57.0 dB, 62.0 dB, 57.0 dB
# S3 pedestal on x: -3.28 mV from the fast-transition equation (U 1.60 V/ns measured at the gate, C_L 2.77 pF), -3.47 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -37.56 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -49.98 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 78.8 uV (Cs 2.213 pF, beta 0.800, budget 81); hold phase 133.8 uV (1 kHz..10 GHz, budget 135); total 155.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.613 mV sigma at the output (budget 1.3; largest: xm2 0.356, xm1 0.356, xm3a 0.201), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.013 mV (budget 0.8); |mean| + 3 sigma 1.85 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -87.1 dBc, H3 -87.1 dBc (budget -76, in phase)
#   slewing and settling: spur -126.5 dBc, H3 -126.5 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -127.6 dBc, H3 -138.0 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -105.0 dBc, H3 -120.4 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -102.6 dBc, H3 -102.6 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -86.7 dBc (budget -70); whole model SFDR 86.89 dB
model_sfdr64_db = 86.891
# 4096-point model record with noise and mismatch (Ron sigma 0.71 % a side, offset sigma 0.613 mV, seeds 1/2): SNDR 67.07 dB, SFDR 85.73 dB
# hold.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
# hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
noise_uvrms = 155.270
hold_noise_uvrms = 133.789
ktc_noise_uvrms = 78.799
offset_sigma_mv = 0.6131
sndr_db = 67.074
```

## ff_cold

```
# model of corner ff_cold: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.241 ns + C_eff 2.417 pF x Ron; Ron(vin) 30.9 ohm at 0.3 V, 37.1 ohm at 0.8 V (measured in circuit); lag over the levels 1.3232..1.3237 ns, fit residual 0.100 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 33.1 ohm (beta 59.90 mA/V2, VT 0.510 V, Vgs 1.015 V); in circuit 30.9 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 35.7 ohm (beta 59.61 mA/V2, VT 0.544 V, Vgs 1.015 V); in circuit 33.8 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 38.3 ohm (beta 59.03 mA/V2, VT 0.572 V, Vgs 1.015 V); in circuit 37.1 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0334 mV + 0.999938 vd -0.0006e-3 vd^2 +0.0034e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2522, +0.1945, +0.1395, +0.0873, +0.0362, -0.0147, -0.0665, -0.1203, -0.1768 mV; the model's static chain meets them within 0.13 uV
# hold loop: beta 0.7569, unity gain 30.1 MHz, PM 86.1 deg, output CM 0.6556 V (vocm 0.6600); slew 32 V/us, settling tau 5.29 ns, 95.2 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 70.4 dB, 71.1 dB, 70.4 dB
# S3 pedestal on x: -4.72 mV from the fast-transition equation (U 3.57 V/ns measured at the gate, C_L 2.39 pF), -8.20 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -40.04 mV (slow transition, U 1.55 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -53.39 mV (slow transition, U 1.55 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 68.5 uV (Cs 1.812 pF, beta 0.757, budget 81); hold phase 116.1 uV (1 kHz..10 GHz, budget 135); total 134.8 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.702 mV sigma at the output (budget 1.3; largest: xm2 0.375, xm1 0.375, xm4a 0.269), S3 injection 0.012 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.036 mV (budget 0.8); |mean| + 3 sigma 2.14 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -111.5 dBc, H3 -111.5 dBc (budget -76, in phase)
#   slewing and settling: spur -163.8 dBc, H3 -163.8 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -133.4 dBc, H3 -133.4 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -110.1 dBc, H3 -110.1 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -116.8 dBc, H3 -116.8 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -104.2 dBc (budget -70); whole model SFDR 104.82 dB
model_sfdr64_db = 104.823
# 4096-point model record with noise and mismatch (Ron sigma 0.47 % a side, offset sigma 0.702 mV, seeds 1/2): SNDR 68.36 dB, SFDR 92.25 dB
# hold.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
# hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
noise_uvrms = 134.783
hold_noise_uvrms = 116.066
ktc_noise_uvrms = 68.520
offset_sigma_mv = 0.7019
sndr_db = 68.360
```

## ff_hot

```
# model of corner ff_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.295 ns + C_eff 1.603 pF x Ron; Ron(vin) 39.1 ohm at 0.3 V, 44.8 ohm at 0.8 V (measured in circuit); lag over the levels 1.3624..1.3628 ns, fit residual 0.108 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 41.9 ohm (beta 36.74 mA/V2, VT 0.356 V, Vgs 1.006 V); in circuit 39.1 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 44.1 ohm (beta 37.53 mA/V2, VT 0.401 V, Vgs 1.006 V); in circuit 41.8 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 46.3 ohm (beta 38.12 mA/V2, VT 0.439 V, Vgs 1.006 V); in circuit 44.8 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0313 mV + 0.999746 vd -0.0005e-3 vd^2 -0.0282e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.6492, +0.4742, +0.3205, +0.1762, +0.0357, -0.1047, -0.2489, -0.4026, -0.5779 mV; the model's static chain meets them within 0.09 uV
# hold loop: beta 0.7547, unity gain 33.0 MHz, PM 85.7 deg, output CM 0.7376 V (vocm 0.6600); slew 50 V/us, settling tau 4.82 ns, 95.0 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 58.0 dB, 62.5 dB, 58.0 dB
# S3 pedestal on x: -4.39 mV from the fast-transition equation (U 3.10 V/ns measured at the gate, C_L 2.40 pF), -8.56 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -32.51 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -47.20 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 89.6 uV (Cs 1.813 pF, beta 0.755, budget 81); hold phase 158.7 uV (1 kHz..10 GHz, budget 135); total 182.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.675 mV sigma at the output (budget 1.3; largest: xm1 0.378, xm2 0.378, xm3a 0.235), S3 injection 0.014 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.036 mV (budget 0.8); |mean| + 3 sigma 2.06 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -87.3 dBc, H3 -87.3 dBc (budget -76, in phase)
#   slewing and settling: spur -188.6 dBc, H3 -188.6 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -115.1 dBc, H3 -115.1 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -96.3 dBc, H3 -96.3 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -122.0 dBc, H3 -122.0 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -84.4 dBc (budget -70); whole model SFDR 90.59 dB
model_sfdr64_db = 90.586
# 4096-point model record with noise and mismatch (Ron sigma 0.37 % a side, offset sigma 0.676 mV, seeds 1/2): SNDR 65.71 dB, SFDR 88.71 dB
# hold.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
# hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
noise_uvrms = 182.257
hold_noise_uvrms = 158.690
ktc_noise_uvrms = 89.640
offset_sigma_mv = 0.6755
sndr_db = 65.714
```
