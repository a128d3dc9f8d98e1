# ABISH review table

Each finding of a review of ABISH, with the fix in the design, the test or run that shows it
handled, and its state. Findings come from three readings:
- the document "Design review of the plan", sections DR1 to DR10 (cited by their section);
- the document "Design review of the plan", section "Review of the work after the first cut"
  (its items W1 to W5);
- the document "Design review of the plan", section "Review of the release, and of the plan for
  the modes" (its items R1 to R5; M1 to M5 and the note on select timing belong to the input mux,
  not built in this release, and are listed in signoff/pending);
- the document "Design review of the plan", section "Review of the idle release" (its items V1
  to V7; M6, read again there, belongs to the input mux with M1 to M5);
- the project's own findings, under IDs that name what they guard: two from the first cut,
  and those of the design review of the first cut (the repairs made while closing the corners
  and drawing the core).

Runs named "signoff run" are `signoff run signoff/abish.toml` and `signoff run
signoff/abish_core.toml` of the CI run that the README's results table names; their figures are
in that table. "signoff sim" runs are single benches on a private configuration that includes
signoff/abish.toml, named with their corner and date. A state says only what was run.

| finding | what | fix in the design | test or run that shows it | state |
|---|---|---|---|---|
| DR1 (serious) | mid-rail switches do not conduct at ss_cold | S4 is a bootstrapped switch; S5 and the CMFB switches are NMOS with a PMOS half (a long-L NMOS alone does not conduct at 0.79 V at ss_cold: docs/failures.md F11) | benches/blocks/switch_ron.sp at ss_cold and ss_hot and at the crossings (docs/crossings.md); `function` and `offset` rows at ss_cold in signoff run | handled for the bootstrap, S3, S4, S5; the CMFB switches miss their 20 kohm Ron budget near 0.55 V at ss_cold (slower CMFB convergence only) |
| DR2 (serious) | 1.32 V device limit has no margin at 1.32 V | vddl 4.2 % below VDD; bottom plate of Cb grounded before the gate is released; clock input stage protected | `stress` bench at all five corners (signoff run) and `core_stress` on the extracted core, each naming the worst device and terminal pair | see README's table and docs/results.md: worst device and pair |
| DR3 (serious) | start-up row at ff measures line sensitivity | cascoded core and output; read time from the parameters; final = mean of the last 10 us | `startup` bench at all five corners and both ramps, printing line_sens_pct_per_v beside ibias_err_pct | row met; line sensitivity misses its 10 %/V budget at ss_hot and ff_hot (not a row) |
| DR4 (serious) | OTA output stage sized for too small a load | first cut: output stage 200 uA per side at tt, tail 118 uA, Cc 1.63 pF; now (docs/failures.md F21, F29, F46, F47) Cc 2.7 pF and 3 pF of load a side inside the OTA, the currents cut to two thirds for headroom at ff, 1.08 V, 125 C: tail 123 uA, output stage 132 uA per side at tt, under the plan's 175 uA; XM5 at L = 1.2 um and Rz 1.6 kohm for the second pole | `step` bench at all corners (signoff run); `loop` bench with the real load | settling and stability rows met |
| DR5 (serious) | model bench cannot make two of its figures as planned | the model bench runs benches/sine.sp itself at tt (benches/model.py run_sine); the hold deck's DC paths are noiseless (noisy=0 on the 100 Mohm, 10 Mohm and 1 Gohm paths of benches/loop.sp, which the hold deck reuses), the noise integral from 1 kHz | signoff run: the model bench at tt prints transistor_sfdr_db beside model_sfdr64_db and sfdr_gap_db; its hold deck's noise table lists no DC-path resistor (noisy=0); tests/test_model.py test_sampled_charge_noise_is_2kT_over_beta_cs (the noise sum's sampled term with a known answer) | see README's table and docs/results.md: model_sfdr and noise rows |
| DR6 (serious) | CI run time over budget | per-run caps; the fault on the short function_tt row; records from the channel's wake-up plus a margin (V1) | .ci/run prints its wall time, each check's time and the longest runs | see docs/results.md (times of the last CI run) |
| DR7 | SFDR split added harmonics in power | in-phase terms summed linearly | the model bench's distortion table (each term alone on the 64-point record, its third harmonic against its budget; OTA gain, slewing, the sampler's static residual and the channel's static transfer beyond the blocks summed linearly, Ron(vin) tracking added in power), printed at tt and ss_hot in signoff run and at all five corners by `make model-all` (docs/model.md); tests/test_model.py checks each term's third harmonic against its closed form | see docs/results.md and docs/model.md |
| DR8 | offset split missed its own total | OTA input sigma 0.48 mV in its block bench (12 seeds, ss_cold) | `offset` row, 40 seeds at ss_cold | see README's table and docs/results.md: mean and 3 sigma |
| DR9 | sampled noise is 2kT/(beta Cs) | the model's sampled term is 2kT/(beta Cs) with beta of the hold loop and Cs from the device deck; hold noise: the OTA re-sized for noise (docs/failures.md F21), Cc 2.7 pF | tests/test_model.py test_sampled_charge_noise_is_2kT_over_beta_cs (known Cs and beta, fails on a missing factor 2 or beta); the noise row at ss_hot in signoff run | noise row met; the hold-phase budget (135 uV) is missed (docs/results.md) |
| DR10 | sampling time constant budget | <= 2 ns including S3 | benches/blocks/switch_ron.sp prints tau | 1.22 to 1.59 ns over the corners and crossings (block bench, docs/crossings.md) |
| W1 (serious) | a model-moving fault in the core cannot be caught | the fault is aimed at the OTA, which stays schematic: tests/faults/ota_cc_cut.patch (Cc cut to half) with fails = "spec:noise" | signoff run signoff/abish.toml, check faults: the noise row at ss_hot under the patch; a model run on the patched netlist read 263.6 uV with every fit in range | caught (see docs/results.md) |
| W2 (serious) | a layout fault is never drawn | the core's configuration rebuilds the GDS for the fault: `build = "make layout"`, `fails = "lvs"` | signoff run signoff/abish_core.toml, check faults: tests/faults/layout_missing_cb_via.patch (a Via4 left out under each Cb) | caught by LVS |
| W3 (serious) | ideal capacitors in the LVS reference | the core's and the bootstrap's wire-load estimates removed; the nets between blocks keep theirs in abish_th | signoff run signoff/abish_core.toml, check lvs | LVS matches (128 devices, 16 ports) |
| W4 (serious) | CI time on the extracted core | extracted runs timed against schematic ones | `signoff sim` sine at tt and an offset run at ss_cold, one thread each, extracted and `--schematic` side by side, 2026-12-25: sine 286 s against 233 s (1.23), offset 93 s against 79 s (1.18); CI's run times in the README | ratio 1.2; CI time in the README |
| W5 (serious) | the sampling-instant target had an impossible route (filtering vddl) | a shorter clk-to-p1-fall path, vddl left as it was (see supply-timing) | `timing` bench | handled: see supply-timing |
| dead-bias | the start-up bench passed a bias that never starts | the bench prints the final current's distance from the corner's designed working current; the project's row `startup_working_current` (at most 10 %, both ramps) fails a bias stuck at zero current | `startup` bench, all corners, both ramps (signoff run); with the start-up injector removed the bias stays dead at ss_cold and the band check reads 0 (block bench, first cut) | handled |
| clock-before-supply | vddl had no margin before the clock runs | static rppd load on vddl (4.2 % of VDD with no clock current); `stress` powers up with clk held high (the default) and with the clock running, and records the first edges | project row `vddl_static_drop` (clkgen bench, clock held high and held low, at least 30 mV); `stress` bench, rows device_voltage_budget and device_voltage_budget_clocked | handled |
| startup-nodes | the bias start-up's over-voltage fix rested on two ideal 2 fF capacitors on nodes that no layout supplies | a 4 x 4 um cap_cmim from msu and from su to vdd (docs/failures.md F7) | `signoff sim` stress at ff_cold (1.2909 V worst device, XMSP 1.03 V) and ff_hot (1.3004 V), startup at ss_cold and ff_cold, 2026-12-25; signoff run (stress, startup, all corners) | handled |
| sample-memory | the settling figure could not see memory of the previous sample | step bench adds "+FS after -FS against +FS after +FS" and its mirror; settle_err_mv is the worst of four pairs. It found 0.78 mV at ss_cold (F15); fixed by a stage-1 reset in track (XMRS on p1 in the OTA) | signoff run (step, all corners); outside CI, `signoff sim signoff/abish.toml step --corner ss_cold --samples 8` (extracted core, 2026-12-25): 0.0024 to 0.0039 mV, all 8 met (0.76 to 0.83 mV before the reset, docs/failures.md F15) | handled |
| output-valid | the output-valid window after clk's falling edge was unstated, and 1.0 ns at ff_hot | p2's fall waits for clk's fall through an rppd/MIM RC (2.2 ns at ff to 4.5 ns at ss_cold after clk's mid-fall, cells/abish_clkgen.sp); S4's turn-off order, which protects XM3 (F8), is unchanged; the window is stated in cells/abish_th.sp's header and the datasheet | `timing` bench (DC +FS input), project row `output_valid` (>= 1.5 ns, every corner, signoff run) and at two channel crossings (docs/crossings.md) | met: see README's table and docs/results.md |
| kickback | each p1d fall kicks the input source | see README's table and docs/results.md | `timing` bench prints kick_pc and kick_dip_mv | see README's table and docs/results.md |
| inner-loops | the OTA's stage-1 CM loop and the vbcm replica loop were never shown stable | benches/inner_loops.py breaks each inside a probed copy of the OTA, made from the netlist signoff supplies, in loop.sp's circuit; tests/test_benches.py holds loop.sp's wiring to cells/abish_th.sp | project rows `stage1_cm_stability` and `replica_stability` (>= 45 deg, every corner, signoff run) | met: see README's table and docs/results.md |
| wire-loads | the phases, vddl, vcmi, vocm, cmfb, vbcm and ibias carried no wire estimate | estimates in cells/abish_th.sp at 0.2 fF/um from a floorplan's lengths; they stay with the core drawn | every channel bench (signoff run) | handled |
| clkgen-loads | the clock generator's bench described a circuit with 60 fF on p1 | the block bench carries the channel's charge per edge as its loads; the gating timing is read in the channel (docs/failures.md F17) | project rows `p1d_after_p1` to `gate_edge_slowest` on the `timing` bench (signoff run, five corners); the block bench at the crossings (docs/crossings.md) | met: see README's table and docs/results.md |
| reader-checks | readers took a cut last line; stress skipped `_psp_rf` models; tests that passed whatever the code did | readers fail unless the file ends with a complete line; every kit MOS model read, an unread MOS card fails; tests for every cut length, 30-cycle coherence, truncation times inside the file, negative offset, Nyquist-bin spur, garbled count, non-UTF-8 | pytest (make test) | handled |
| all-configs | the Makefile stopped at the first failing configuration and a pytest failure skipped the pending list; requirements.txt listed packages nothing imports | every configuration runs (side by side), the target fails at the end; pending always printed; requirements.txt holds numpy, pytest and klayout, the packages the project's Python imports | make test in .ci/run | handled |
| planning-names | project files named planning items ("second review, case 1") instead of what a row or finding guards | each row's comment and `about` says what it guards; documents cited by title and section | `grep` of signoff/, cells/, benches/, docs/ for planning names (none left, 2026-12-25) | handled |
| comment-drift | comments disagreed with the circuit: vddl 1.28 V at 1.32 V in abish_clkgen (1.263 V simulated), S3's 300 ohm budget against abish_core's 500 ohm header, the README's switch Ron on an ideal VDD - 40 mV | abish_clkgen's header quotes its bench figures; abish_core's S3 sized within 500 ohm; docs/results.md's switch figures are on vddl as the clock generator makes it | clkgen bench (signoff run, vddl_static_drop); switch_ron block bench at the crossings (docs/crossings.md) | handled |
| stale-fault | the channel's planted patch stopped applying when the channel top's lines moved, so its fault check errored | patch remade; tests/test_faults.py applies every planted patch with `patch --dry-run` (docs/failures.md F19) | pytest (make test); check faults in signoff run | handled |
| supply-timing | the sampling instant moved 24 ps/mV with the supply at ss_cold | first a 4:1 rppd divider into three gates and the p1 driver (docs/failures.md F16; 0.86 ps/mV); since the clock receiver (abish_rx, F34) the path is the receiver, the first stage's NAND and the p1 driver: about 3.4 ps/mV at ss_cold | `timing` bench prints sampling_sens_ps_mv; project row `sampling_sensitivity` (<= 8 ps/mV, every corner, signoff run) and the clock-swing rows (timing_swing); `make ripple` (10 mV at 1 MHz on VDD, outside CI; docs/ripple.md) | met: see README's table and docs/results.md |
| hold-op-cm | the hold configuration's operating point (loop and model decks) sat at an output CM of 0.46 V in place of vocm: gate tunnelling outweighed the 1 Gohm DC path at cmfb | DC paths 100 Mohm at x, 10 Mohm at cmfb, all noiseless (docs/failures.md F20) | the loop bench prints its operating point; the model's hold deck prints vout_cm_v beside vocm_v | output CM within 1.4 mV of vocm at tt, 10 mV at ss_hot (model bench notes) |
| noise-split | the OTA's hold-phase noise (212 uV at tt, 267 at ss_hot) put the noise row 40 % over its limit | three recorded attempts at the OTA (docs/failures.md F21); the third adopted: low-gm output current sources, Cc 2.7 pF, 1.5 pF of output load a side; then, for the fast corner (R3, F29), 3 pF a side and Rz 1 kohm (1.4 kohm since F46, 1.6 kohm with XM5 at L = 1.2 um since F47) | the noise row at ss_hot and noise_fast at ff_hot in signoff run; the model bench's noise table at every corner (docs/model.md) | rows met; the hold-phase budget (135 uV) is missed (docs/results.md) |
| margin-wrap | an inner loop's margin read 462 deg from ngspice's continuous phase | the bench takes the margin in (-180, 180] and says when it wrapped (docs/failures.md F22) | tests/test_benches.py test_inner_loop_margin_is_taken_in_its_principal_range | handled |
| model-static | the model's static transfer came from two block benches (sampler with an ideal readout, the OTA's DC sweep with cmfb tied to an ideal CMFB's level) and missed the channel's by 2.2 dB of third harmonic, putting the model 3.5 dB from the transistors at tt | the model bench's channel bench samples a nine-level DC staircase with the whole channel; the model holds its static transfer and prints the part the blocks do not explain as its own term (docs/failures.md F23) | tests/test_model.py (a staircase the blocks explain adds no term; a cubic beyond them is its own term; a staircase too short for its fit fails; the staircase is read where the sine bench reads); the model bench at tt in signoff run (sfdr_gap_db) | see README's table and docs/results.md |
| stopped-clock | with the clock held in track through power-up the output CM rests at 0.16 V at ff_hot, and the first clock edge puts 1.3148 V on the CMFB's PMOS refresh switches (design budget 1.30 V) | see R1: the CMFB's keeper and the clock generator's idle detector (docs/failures.md F24 to F28) | `stress` bench (power-up with clk held high and with the clock running, stops in both phases), rows device_voltage, device_voltage_budget and device_voltage_budget_clocked (signoff run) | handled: see README's table and docs/results.md |
| records-after-redesign | docs/crossings.md and docs/ripple.md were made before the OTA of F21, and the OTA block bench printed a CM margin of 447.6 deg at a crossing | both re-run on the new OTA (2026-12-26); the loop bench added to the crossings; the block bench's margins taken in (-180, 180] | `make crossings` (then `benches/crossings.py --benches ota_ac`), `make ripple` | see README's table and docs/results.md: channel benches met at every crossing; OTA block bench misses its DC gain budget |
| R1 (serious) | nothing defines the output common mode while the clock is stopped; stopped in hold, x and cmfb float | a keeper in the CMFB (cells/abish_cmfb.sp: a 0.11 uA CT amplifier, on in track only, senses the refresh caps' top plates against vocm and drives cmfb, so the output CM stays at vocm for as long as the clock stops in track); an idle detector in the clock generator (cells/abish_clkgen.sp: an rppd/MIM timer reset while the clock is low) forces track after a clock stopped high for 2.4 to 4.3 us, so no hold outlasts it (docs/failures.md F24 to F28) | `restart` bench, 20 us stops in track and in hold with full-scale inputs, project rows restart (<= 0.5 mV) and restart_device_voltage (<= 1.30 V) at tt, ss_cold, ff_hot (signoff run); the wake-up after the supply ramp printed by the same bench; outside CI, `make idle-long`: 1 ms stops at ff_hot and at fs, 1.32 V, 125 C (docs/idle.md) | met: see README's table and docs/results.md |
| R2 (serious) | the stress bench is thin where the margin is thin | benches/stress_drive.sp: power-up with clk held high and (clkup = 0) with the clock running, full-scale samples alternating in sign, a stop in track and a stop in hold after the clock has run; core_stress follows; MOS capacitors on the clock generator's x and ckb, a diode in series with the keeper's XKL4 (docs/failures.md F32, and the keeper's note in cells/abish_cmfb.sp) | project rows device_voltage_budget and device_voltage_budget_clocked (<= 1.30 V, every corner, signoff run); outside CI the stress bench at ss, sf and fs, 1.32 V, 125 C (docs/crossings.md) | met: see README's table and docs/results.md |
| R3 (serious) | the noise row's corner is not the noise's worst corner | the OTA's output load 3 pF a side (was 1.5) and Rz 1 kohm (1.4 kohm since F46, 1.6 kohm since F47); the model's split showed the cause to be the MIM corner (bcs at ff), not the wider loop (docs/failures.md F29) | project row noise_fast (<= 200 uVrms at ff_hot, model bench, signoff run); `make model-all` at all five corners (docs/model.md) | met: see docs/results.md and docs/model.md |
| R4 (serious) | the clock pin drew 33 uA and tied its threshold to VDD | cells/abish_rx.sp: RC, an NMOS pass device gated by vddl, a Schmitt inverter and a keeper on vddl; no static current, no device over vddl; VIH/VIL in its header (docs/failures.md F31 to F34) | `timing_swing` bench (clk swinging 1.08 V at VDD 1.32 V, ff_hot; 1.32 V at VDD 1.08 V, ss_cold): project rows swing_function_* (<= 5 mV) and swing_sampling_sensitivity_* (<= 8 ps/mV), pin current printed (signoff run); VIH/VIL from benches/blocks/rx.sp at each corner (helper's run, 2026-12-26) | met: see README's table and docs/results.md |
| R5 (serious) | the CM loop and the OTA's inner loops were shown stable in hold only | benches/loop.sp and benches/inner_loops.py run with clk held low as well (trk = 1), with each phase's own DC paths (docs/failures.md F30) | project rows cm_stability_track, stage1_cm_stability_track, replica_stability_track (>= 45 deg, every corner, signoff run) | met: see README's table and docs/results.md |
| V1 (serious) | no room in CI for the modes: 185 of the 200 CPU-minutes spent, most decks simulating 2 to 4 us of start-up before their record | every channel bench's record starts at the channel's wake-up plus a margin: sine, track, step, timing and timing_swing 1.4 us earlier (first reading at hold 12 or 13, within 0.01 mV of the settled value at ss_hot, the slowest corner to wake), the offset bench reads holds 5 and 6 (was 9 to 12), the clock generator's block bench 4 us (was 6) | benches/wake.sp, `make wake` (docs/wake.md: every hold after the ramp, five corners); each changed bench at its worst corner before and after (signoff sim, 2026-12-26; docs/results.md, "Run time"); the minutes per bench before and after in the README (CI run) | see README: run time |
| V2 (serious) | the loop deck's hold state at ss_cold came from an unsettled transient fallback (outputs 0.438 V); the model stopped there | every loop, inner-loop and model hold deck runs through benches/holdop.py: Newton from ngspice's start, else Newton from the end of a 15 us power-up of the deck's own circuit (every node set), else the settled fallback (`optran 1 1 1 400n 1m 0`); the DC paths get one value for the operating point and another (ac=) for the ac and noise runs, so x and each Cb sit at their level (S4's Cb had sat at 0.50 V in place of 1.01 V at ss_hot through its 1 Gohm path, F43); each deck prints its output CM (op_out_cm_v) beside the transient hold's (the sine bench's hold_cm_v) (docs/failures.md F36, F43) | loop and inner_loops at all five corners, both phases (signoff run; the step each used in its log); tests/test_holdop.py (the order of the steps with ngspice stood in for); `make model-all` at all five corners (docs/model.md) | ss_cold handled, pending row loop_op_ss_cold closed; at ff_hot the hold point's output CM sits 60 mV above the transient hold, set by cmfb's DC path (signoff/pending, loop_op_ff_hot); the stability and noise rows moved with S4's Cb (README, docs/results.md) |
| V3 (serious) | a power-down with the inputs applied left 1.41 V on the input switch's gate devices (F27) | a supply-collapse detector in the clock generator (second form, F44): a level stage on a tap of vddl pulls the non-overlap feedback's slow RC nodes low, so the phases fall through the normal logic and stay off while the supply collapses; the force is armed by vslow, which lags a power-up, so nothing is released inside the ramp (the first form's release stopped ngspice there, F42) | the stress bench's clkup = 1 run: a 0.5 us power-down from clk's fall with +FS held, 5 us off, power-up (rows device_voltage and device_voltage_budget, every corner, signoff run; without the detector it reads 1.3947 V at ff_cold, F45); the 1 us fall in the clkup = 0 run; benches/blocks/powerdown.sp at five corners and both falls, with the wake-up after the second ramp (outside CI, docs/datasheet.md, "Power events") | met (1.2899 V at ff_cold in the runs named in docs/failures.md F45); open: the first sample after the supply is back is the channel's wake-up (signoff/pending, power_cycle_first_sample), the trip under mismatch against the helper's own 1.0 V limit (pok_trip_mismatch) |
| V4 (serious) | a clock before the supply put 1.3212 V across the clock receiver's pass device | the pass device's gate on g, held at vddl by 500 kohm and lifted from the pin by an NMOS diode while the supply is down (F37's receiver with an NMOS diode in place of the PMOS one, whose junction lost the loop decks' operating point, F41, F45); the pin feeds vddl 1.2 to 4.2 uA while high with VDD = 0 (datasheet) | the stress bench's clkup = 0 run: the clock 0..1.32 V and the inputs from t = 0, VDD 0 for 1 us, then ramped, and a 1 us power-down with the clock still at 1.32 V (row device_voltage_budget_clocked, every corner, signoff run; with the release's receiver 1.3254 V on XMPS at ff_cold); benches/blocks/rx_supply.sp at five corners (outside CI, benches/rx.toml) | met (worst with VDD near 0: 1.1517 V, ss_cold; docs/failures.md F45) |
| V5 (serious) | the held common mode drifts at ff_hot over a long hold | none in this release: it goes with the second sample rate, whose longest hold (1.6 us) it limits | none yet | open (signoff/pending, second_rate) |
| V6 (serious) | ngspice stops ("timestep too small") at the clock pin's edges and the idle detector's flip with a 10 ns largest step | none found in the circuit: the stop is a Newton iterate turning NaN (the rppd model's internal voltages running away), which ngspice retries from at every smaller step; F37's first receiver let every 10 ns case of the first 4 us through, and the idle detector's flip at ff still stopped (docs/failures.md F40, with each attempt) | the restart bench at tmx = 10 ns (helpers' signoff sim runs, 2026-12-26): with this release's receiver it stopped at ss_cold at 1.5 us; with F37's first receiver it ran through at tt, ss_cold, ss_hot, fs 1.32 V 125 C and with a behavioural clock at ff_hot and ff_cold, and stopped at ff_cold and ff_hot | open (signoff/pending, sim_step); the datasheet states the step and options with which every run went through |
| V7 (serious) | SFDR margin: 75.98 dB at ss_hot, the OTA's gain at the swing ends 50.7 dB against 68 | the OTA's currents at two thirds and Rz 1.4 kohm, for the SFDR rows at ff, 1.08 V, 125 C (docs/failures.md F46) | the sfdr rows and sfdr_ff_low_supply(_mismatch) (signoff run) | open: SFDR 85.71 dB at ss_hot and 73.92 dB at worst (ff, 1.08 V, 125 C, a mismatch sample); the OTA's gain at the swing ends 56.7 dB at ss_hot against 68 (docs/datasheet.md, budgets) |
| sfdr-low-supply | SFDR under 62 dB with mismatch at ff, 1.08 V, 125 C (OTA gain compression) | OTA currents at two thirds, Rz 1.4 kohm (docs/failures.md F46; 1.6 kohm since F47) | rows sfdr_ff_low_supply, sfdr_ff_low_supply_mismatch (signoff run) | met: README's table |
| loop-pm | loop benches reversed Tian's current ratio: hold-loop margin printed 81 to 91 deg, really 52.9 to 61.6 | sign corrected; XM5 L = 1.2 um, Rz 1.6 kohm (docs/failures.md F47) | tests/test_loop_formula.py; stability row (signoff run) | met: README's table |
