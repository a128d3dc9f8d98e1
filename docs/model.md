# The error and noise model at every corner

Made by `make model-all` on 5a5345c with local changes:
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
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.3122, +0.2329, +0.1607, +0.0924, +0.0258, -0.0406, -0.1085, -0.1801, -0.2595 mV; the model's static chain meets them within 0.02 uV
# hold loop: beta 0.7746, unity gain 32.0 MHz, PM 84.2 deg, output CM 0.5938 V (vocm 0.6000); slew 44 V/us, settling tau 4.97 ns, 94.1 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 65.8 dB, 67.4 dB, 65.8 dB
# S3 pedestal on x: -3.95 mV from the fast-transition equation (U 2.55 V/ns measured at the gate, C_L 2.60 pF), -5.10 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -38.78 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -51.11 mV (slow transition, U 0.96 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 72.9 uV (Cs 2.012 pF, beta 0.775, budget 81); hold phase 123.9 uV (1 kHz..10 GHz, budget 135); total 143.8 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.661 mV sigma at the output (budget 1.3; largest: xm2 0.367, xm1 0.367, xm3a 0.238), S3 injection 0.009 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.026 mV (budget 0.8); |mean| + 3 sigma 2.01 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -102.1 dBc, H3 -102.1 dBc (budget -76, in phase)
#   slewing and settling: spur -178.8 dBc, H3 -178.8 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -130.8 dBc, H3 -159.9 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -109.8 dBc, H3 -109.8 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -109.5 dBc, H3 -109.5 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -98.7 dBc (budget -70); whole model SFDR 98.86 dB
model_sfdr64_db = 98.861
# transistors (benches/sine.sp run here): SFDR 97.96 dB, worst spur in bin 29
transistor_sfdr_db = 97.956
sfdr_gap_db = 0.905
# 4096-point model record with noise and mismatch (Ron sigma 0.59 % a side, offset sigma 0.661 mV, seeds 1/2): SNDR 67.79 dB, SFDR 91.69 dB
# hold.sp: operating point from step 2 (Newton from a 15u power-up's end, 235 nodesets) (benches/holdop.py)
# hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
noise_uvrms = 143.761
hold_noise_uvrms = 123.893
ktc_noise_uvrms = 72.922
offset_sigma_mv = 0.6612
sndr_db = 67.795
```

## ss_cold

```
# model of corner ss_cold: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.818 ns + C_eff 4.704 pF x Ron; Ron(vin) 60.8 ohm at 0.3 V, 84.2 ohm at 0.8 V (measured in circuit); lag over the levels 2.1543..2.1604 ns, fit residual 1.785 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 65.8 ohm (beta 61.39 mA/V2, VT 0.620 V, Vgs 0.868 V); in circuit 60.8 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.0 ohm (beta 57.24 mA/V2, VT 0.635 V, Vgs 0.868 V); in circuit 71.6 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 85.2 ohm (beta 53.46 mA/V2, VT 0.648 V, Vgs 0.868 V); in circuit 84.2 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0115 mV + 0.999941 vd +0.0013e-3 vd^2 -0.0022e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2629, +0.1955, +0.1320, +0.0721, +0.0143, -0.0429, -0.1012, -0.1630, -0.2303 mV; the model's static chain meets them within 0.08 uV
# hold loop: beta 0.7953, unity gain 27.5 MHz, PM 87.3 deg, output CM 0.5366 V (vocm 0.5400); slew 30 V/us, settling tau 5.78 ns, 91.7 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 66.5 dB, 67.9 dB, 66.5 dB
# S3 pedestal on x: -3.39 mV from the fast-transition equation (U 1.70 V/ns measured at the gate, C_L 2.78 pF), -3.47 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -40.58 mV (slow transition, U 0.50 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -51.80 mV (slow transition, U 0.50 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 60.5 uV (Cs 2.212 pF, beta 0.795, budget 81); hold phase 101.6 uV (1 kHz..10 GHz, budget 135); total 118.2 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.651 mV sigma at the output (budget 1.3; largest: xm2 0.357, xm1 0.357, xm4a 0.241), S3 injection 0.007 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.014 mV (budget 0.8); |mean| + 3 sigma 1.97 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -103.6 dBc, H3 -103.6 dBc (budget -76, in phase)
#   slewing and settling: spur -146.0 dBc, H3 -146.0 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -130.1 dBc, H3 -137.4 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -113.2 dBc, H3 -113.2 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -95.6 dBc, H3 -95.6 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -94.5 dBc (budget -70); whole model SFDR 94.78 dB
model_sfdr64_db = 94.776
# 4096-point model record with noise and mismatch (Ron sigma 0.95 % a side, offset sigma 0.651 mV, seeds 1/2): SNDR 69.48 dB, SFDR 92.67 dB
# hold.sp: operating point from step 2 (Newton from a 15u power-up's end, 235 nodesets) (benches/holdop.py)
# hold_offset.sp: operating point from step 2 (Newton from a 15u power-up's end, 265 nodesets) (benches/holdop.py)
noise_uvrms = 118.234
hold_noise_uvrms = 101.584
ktc_noise_uvrms = 60.498
offset_sigma_mv = 0.6510
sndr_db = 69.484
```

## ss_hot

```
# model of corner ss_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.817 ns + C_eff 3.460 pF x Ron; Ron(vin) 63.9 ohm at 0.3 V, 81.0 ohm at 0.8 V (measured in circuit); lag over the levels 2.0659..2.0683 ns, fit residual 0.504 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 68.4 ohm (beta 44.08 mA/V2, VT 0.538 V, Vgs 0.870 V); in circuit 63.9 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 75.3 ohm (beta 43.03 mA/V2, VT 0.561 V, Vgs 0.870 V); in circuit 71.9 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 82.6 ohm (beta 41.87 mA/V2, VT 0.581 V, Vgs 0.870 V); in circuit 81.0 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0130 mV + 0.999928 vd -0.0017e-3 vd^2 +0.0020e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.9552, +0.6013, +0.3730, +0.1859, +0.0132, -0.1581, -0.3423, -0.5682, -0.9179 mV; the model's static chain meets them within 1.19 uV
# hold loop: beta 0.7925, unity gain 27.4 MHz, PM 85.1 deg, output CM 0.5376 V (vocm 0.5400); slew 40 V/us, settling tau 5.81 ns, 92.2 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 50.5 dB, 58.8 dB, 50.5 dB
# S3 pedestal on x: -3.24 mV from the fast-transition equation (U 1.60 V/ns measured at the gate, C_L 2.79 pF), -3.47 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -36.26 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -48.23 mV (slow transition, U 0.57 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 79.2 uV (Cs 2.213 pF, beta 0.793, budget 81); hold phase 134.4 uV (1 kHz..10 GHz, budget 135); total 156.0 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.617 mV sigma at the output (budget 1.3; largest: xm1 0.359, xm2 0.359, xm3a 0.201), S3 injection 0.008 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.013 mV (budget 0.8); |mean| + 3 sigma 1.87 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -77.5 dBc, H3 -77.5 dBc (budget -76, in phase)
#   slewing and settling: spur -154.1 dBc, H3 -154.1 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -127.6 dBc, H3 -138.0 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -96.1 dBc, H3 -96.1 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -102.6 dBc, H3 -102.6 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -76.5 dBc (budget -70); whole model SFDR 76.56 dB
model_sfdr64_db = 76.555
# 4096-point model record with noise and mismatch (Ron sigma 0.71 % a side, offset sigma 0.618 mV, seeds 1/2): SNDR 66.58 dB, SFDR 76.21 dB
# hold.sp: operating point from step 2 (Newton from a 15u power-up's end, 235 nodesets) (benches/holdop.py)
# hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
noise_uvrms = 155.996
hold_noise_uvrms = 134.411
ktc_noise_uvrms = 79.173
offset_sigma_mv = 0.6175
sndr_db = 66.578
```

## ff_cold

```
# model of corner ff_cold: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.241 ns + C_eff 2.417 pF x Ron; Ron(vin) 30.9 ohm at 0.3 V, 37.1 ohm at 0.8 V (measured in circuit); lag over the levels 1.3232..1.3237 ns, fit residual 0.100 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 33.1 ohm (beta 59.90 mA/V2, VT 0.510 V, Vgs 1.015 V); in circuit 30.9 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 35.7 ohm (beta 59.61 mA/V2, VT 0.544 V, Vgs 1.015 V); in circuit 33.8 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 38.3 ohm (beta 59.03 mA/V2, VT 0.572 V, Vgs 1.015 V); in circuit 37.1 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0334 mV + 0.999938 vd -0.0006e-3 vd^2 +0.0034e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.2682, +0.2072, +0.1486, +0.0927, +0.0377, -0.0171, -0.0727, -0.1307, -0.1916 mV; the model's static chain meets them within 0.13 uV
# hold loop: beta 0.7497, unity gain 37.6 MHz, PM 82.7 deg, output CM 0.6544 V (vocm 0.6600); slew 46 V/us, settling tau 4.24 ns, 95.2 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 69.6 dB, 70.5 dB, 69.6 dB
# S3 pedestal on x: -4.68 mV from the fast-transition equation (U 3.57 V/ns measured at the gate, C_L 2.42 pF), -8.20 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -38.98 mV (slow transition, U 1.55 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -51.95 mV (slow transition, U 1.55 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 68.8 uV (Cs 1.812 pF, beta 0.750, budget 81); hold phase 117.7 uV (1 kHz..10 GHz, budget 135); total 136.3 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.713 mV sigma at the output (budget 1.3; largest: xm2 0.379, xm1 0.379, xm4a 0.274), S3 injection 0.012 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.038 mV (budget 0.8); |mean| + 3 sigma 2.18 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -109.8 dBc, H3 -109.8 dBc (budget -76, in phase)
#   slewing and settling: spur -206.6 dBc, H3 -206.6 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -133.4 dBc, H3 -133.4 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -111.9 dBc, H3 -111.9 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -116.8 dBc, H3 -116.8 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -104.2 dBc (budget -70); whole model SFDR 104.86 dB
model_sfdr64_db = 104.863
# 4096-point model record with noise and mismatch (Ron sigma 0.47 % a side, offset sigma 0.713 mV, seeds 1/2): SNDR 68.26 dB, SFDR 92.15 dB
# hold.sp: operating point from step 2 (Newton from a 15u power-up's end, 235 nodesets) (benches/holdop.py)
# hold_offset.sp: operating point from step 2 (Newton from a 15u power-up's end, 265 nodesets) (benches/holdop.py)
noise_uvrms = 136.322
hold_noise_uvrms = 117.661
ktc_noise_uvrms = 68.844
offset_sigma_mv = 0.7128
sndr_db = 68.260
```

## ff_hot

```
# model of corner ff_hot: parameters from this run's block simulations (netlist cells.spice; the core as signoff supplies it)
# sampling: lag a 1.295 ns + C_eff 1.603 pF x Ron; Ron(vin) 39.1 ohm at 0.3 V, 44.8 ohm at 0.8 V (measured in circuit); lag over the levels 1.3624..1.3628 ns, fit residual 0.108 ps
# input switch at 0.30 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 41.9 ohm (beta 36.74 mA/V2, VT 0.356 V, Vgs 1.006 V); in circuit 39.1 ohm
# input switch at 0.55 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 44.1 ohm (beta 37.53 mA/V2, VT 0.401 V, Vgs 1.006 V); in circuit 41.8 ohm
# input switch at 0.80 V: Ron from the triode equation 1/(beta (Vgs - VT)) = 46.3 ohm (beta 38.12 mA/V2, VT 0.439 V, Vgs 1.006 V); in circuit 44.8 ohm
# the sampler's static transfer (sampling bench) G(vd) = +0.0313 mV + 0.999746 vd -0.0005e-3 vd^2 -0.0282e-3 vd^3
# the channel's DC staircase (channel bench, read as the sine bench reads): held - input at -0.500, -0.375, -0.250, -0.125, +0.000, +0.125, +0.250, +0.375, +0.500 V: +0.8232, +0.5781, +0.3806, +0.2051, +0.0380, -0.1291, -0.3050, -0.5031, -0.7499 mV; the model's static chain meets them within 0.10 uV
# hold loop: beta 0.7478, unity gain 40.5 MHz, PM 81.2 deg, output CM 0.7245 V (vocm 0.6600); slew 66 V/us, settling tau 3.93 ns, 95.0 ns to the read
# OTA gain in the hold loop, -dvout/dvin at -0.5, 0, +0.5 V: 54.6 dB, 61.1 dB, 54.6 dB
# S3 pedestal on x: -4.35 mV from the fast-transition equation (U 3.10 V/ns measured at the gate, C_L 2.42 pF), -8.56 mV measured in the block bench, where x carries no OTA input (common mode; bottom-plate sampling: S3's source sits at vcmi, so it does not move with the input)
# input switch pedestal on plate a at 0.30 V: -31.71 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
# input switch pedestal on plate a at 0.80 V: -46.00 mV (slow transition, U 1.47 V/ns); it does not reach the held value: x already floats (charge on x kept)
# noise (estimate from .noise of the hold configuration and kT/C; transient devices are silent): sampled charge 2kT/(beta Cs) 90.1 uV (Cs 1.813 pF, beta 0.748, budget 81); hold phase 160.5 uV (1 kHz..10 GHz, budget 135); total 184.0 uV (budget 160, limit 200 at ss_hot and ff_hot)
# offset: OTA 0.689 mV sigma at the output (budget 1.3; largest: xm1 0.381, xm2 0.381, xm3a 0.243), S3 injection 0.014 mV (budget 0.7), CMFB and S5 not modelled (budget 0.5); mean 0.038 mV (budget 0.8); |mean| + 3 sigma 2.11 mV (budget 6.5, limit 9)
# distortion on the 64-point, 31-cycle record (each term alone; dBc of its largest spur and of its third harmonic; budget):
#   OTA gain over the swing: spur -81.0 dBc, H3 -81.0 dBc (budget -76, in phase)
#   slewing and settling: spur -229.9 dBc, H3 -229.9 dBc (budget -86, in phase)
#   static residual of the sampler (injection, MIM, junctions): spur -115.1 dBc, H3 -115.1 dBc (budget -86, in phase)
#   the channel's static transfer beyond the sampler and the OTA's DC sweep (not split further; under the static budget): spur -92.7 dBc, H3 -92.7 dBc (budget -86, in phase)
#   Ron(vin) tracking (sampling phase): spur -122.0 dBc, H3 -122.0 dBc (budget -78, quadrature)
#   split total (in-phase third harmonics linearly, then the quadrature term in power): -78.9 dBc (budget -70); whole model SFDR 83.41 dB
model_sfdr64_db = 83.406
# 4096-point model record with noise and mismatch (Ron sigma 0.37 % a side, offset sigma 0.689 mV, seeds 1/2): SNDR 65.56 dB, SFDR 82.55 dB
# hold.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
# hold_offset.sp: operating point from step 1 (Newton from ngspice's start) (benches/holdop.py)
noise_uvrms = 184.043
hold_noise_uvrms = 160.506
ktc_noise_uvrms = 90.052
offset_sigma_mv = 0.6895
sndr_db = 65.560
```
