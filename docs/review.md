# ABISH review table

Each finding of the design review of the plan (DR1 to DR10), and each case of the second review
(R2-1, R2-2), with the test or run that shows it handled and its state. "open" names what is
still missing; a state says only what was run.

| finding | what | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| DR1 | mid-rail switches do not conduct at ss_cold | S4 bootstrapped; S5 and CMFB switches long-L NMOS | benches/blocks/switch_ron.sp at ss_cold and ss_hot; function and offset rows at ss_cold | see below |
| DR2 | 1.32 V device limit has no margin | vddl rail, Cb bottom plate grounded first, k*VDD <= 1.25 V | `stress` bench at ff_cold and ff_hot naming the worst device and terminal pair | see below |
| DR3 | start-up row at ff measures line sensitivity | long-L mirrors; read time from the parameters; final = last 10 us | `startup` bench, all corners, both ramps, with line sensitivity printed | see below |
| DR4 | OTA output stage sized for too small a load | output stage >= 175 uA per side, tail >= 100 uA | `step` bench at ss_cold; `loop` bench with the real load | see below |
| DR5 | model bench cannot make two figures as planned | own sine run at tt; noiseless DC paths | model bench | open: the model bench is not built (signoff/pending) |
| DR6 | CI run time over budget | per-run caps, faults on short benches | .ci/run prints its wall time and the signoff check times; README records them | see below |
| DR7 | SFDR split added harmonics in power | in-phase terms summed linearly | the model's per-term harmonic table | open: the model is not built |
| DR8 | offset split missed its own total | OTA sigma <= 1.3 mV, mean <= 0.8 mV | offset row's mean and sigma in the README | see below |
| DR9 | sampled noise is 2kT/(beta Cs) | hold noise <= 135 uV, Cc >= 1.6 pF | a model test with a known beta | open: the model is not built |
| DR10 | sampling time constant budget | <= 2 ns including S3 | switch Ron bench figures | see below |
| R2-1 | start-up bench passes a bias that never starts | startup figure fails unless the final current lies in a band around the corner's working current | `startup` bench | see below |
| R2-2 | vddl has no margin before the clock runs | static load on vddl; stress starts the clock after the supply settles | `stress` bench records the first edges; clkgen block bench with clk held | see below |
