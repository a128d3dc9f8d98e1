# ABISH review table

Each finding of the design review of the plan ("Design review of the plan", DR1 to DR10) and
each case of the second review of the plan (R2-1, R2-2), with the test or run that shows it
handled and its state. Runs named "signoff run" are `signoff run signoff/abish.toml` on the
schematic; their figures are in the README's results table. A state says only what was run.

| finding | what | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| DR1 (serious) | mid-rail switches do not conduct at ss_cold | S4 is a bootstrapped switch; S5 and the CMFB switches are NMOS with a PMOS half (a long-L NMOS alone does not conduct at 0.79 V at ss_cold: docs/failures.md F11) | benches/blocks/switch_ron.sp at ss_cold and ss_hot (Ron of the bootstrap, S4, S3, S5); `function` and `offset` rows at ss_cold in signoff run | handled for the bootstrap, S3, S4, S5 (block bench figures in README); the CMFB switches miss their 20 kohm Ron budget near 0.55 V at ss_cold (slower CMFB convergence only) |
| DR2 (serious) | 1.32 V device limit has no margin at 1.32 V | vddl 4.2 % below VDD; bottom plate of Cb grounded before the gate is released; clock input stage behind a pass device and 8 kohm | `stress` bench at all five corners (signoff run), naming the worst device and terminal pair | see README: worst device and pair at ff_cold and ff_hot |
| DR3 (serious) | start-up row at ff measures line sensitivity | cascoded core and output; read time from the parameters; final = mean of the last 10 us | `startup` bench at all five corners and both ramps, printing line_sens_pct_per_v beside ibias_err_pct | row met; line sensitivity 7 to 13 %/V misses its 10 %/V budget at ss_hot and ff_hot (not a row) |
| DR4 (serious) | OTA output stage sized for too small a load | output stage 200 uA per side at tt, tail 118 uA, Cc 1.63 pF | `step` bench at all corners (signoff run); `loop` bench with the real load | settling and stability rows met; slew 41 V/us differential (about 20 V/us a side) at ss_cold in the OTA block bench, against a 40 V/us budget a side |
| DR5 (serious) | model bench cannot make two of its figures as planned | own sine run at tt; noiseless DC paths | the model bench | open: not built (signoff/pending) |
| DR6 (serious) | CI run time over budget | per-run caps; the fault on the short function_tt row; records from 4 us after the ramp | .ci/run prints its wall time, each check's time and the longest runs | see README (times of the last CI run) |
| DR7 | SFDR split added harmonics in power | in-phase terms summed linearly | the model's per-term harmonic table | open: the model is not built |
| DR8 | offset split missed its own total | OTA input sigma 0.48 mV in its block bench (12 seeds, ss_cold) | `offset` row, 40 seeds at ss_cold | see README: mean and 3 sigma |
| DR9 | sampled noise is 2kT/(beta Cs) | hold noise <= 135 uV, Cc >= 1.6 pF (Cc = 1.63 pF) | a model test with a known beta | open: the model is not built |
| DR10 | sampling time constant budget | <= 2 ns including S3 | benches/blocks/switch_ron.sp prints tau | 1.22 to 1.58 ns over the corners (block bench) |
| R2-1 | the start-up bench passes a bias that never starts | the bench prints the final current's distance from the corner's designed working current; the project's row `startup_working_current` (at most 10 %, both ramps) fails a bias stuck at zero current | `startup` bench, all corners, both ramps (signoff run); with the start-up injector removed the bias stays dead at ss_cold and the band check reads 0 (block bench, first cut) | handled |
| R2-2 | vddl has no margin before the clock runs | static rppd load on vddl (1 k / 22.8 k: 4.2 % of VDD with no clock current); `stress` holds the clock until 5.1 us, after the supply and vddl settle, and records the first edges | project row `vddl_static_drop` (clkgen bench, clock held high and held low, at least 30 mV); `stress` bench | handled |
