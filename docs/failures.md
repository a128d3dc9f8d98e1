# ABISH design failures

One note a failure met while building the channel: what failed, its cause, its fix. Block-level
notes come from the block benches in benches/blocks/ (schematic, run with `signoff sim` on a
private configuration listing the block); channel notes from the channel benches of
signoff/abish.toml. Figures are from the schematic.

## Channel (first cut)

**F1. p1d fell before p1 in the channel; held values 2 to 4 % low.** The clock generator met its
timing on its own bench with 60 fF on p1, but in the channel p1 carries S3, S5's NMOS (24u/1u)
and the CMFB's track switches: about 0.8 pF of gate. p1 then fell 0.4 ns after p1d (tt), S3 was
still on when the input switch opened, and the input switch's turn-off kick on plate a was
sampled (a gain error of -2.3 % at ss_cold, -4 % at tt in one run). Fix: p1d is now made from the
p1 pin itself (inverter, RC, two inverters), so it falls after p1 whatever p1's load; the p1/p1b
drivers were enlarged for the real load. p1 now falls 0.85 ns before p1d at tt.

**F2. 1.54 V, then 1.66 V across CMFB switches.** The refresh capacitors' plates float between
phases; a gate edge of a large long-L switch (2u/5u, then 0.5u/5u) moved the floating plate pair
almost by its whole swing, to -0.4 V (1.54 V Vgs at tt, 1.66 V Vgd at ff_cold, `stress` bench).
Fix: every CMFB switch is a 0.5u/1u NMOS with a 0.5u/1u PMOS beside it (a twentieth of the gate;
opposite channel charges partly cancel). The Ron budget of 20 kohm near 0.55 V at ss_cold is not
met; it only slows the CMFB's convergence.

**F3. The channel was dead at ss_cold for the first 4 us; the step bench read 116 mV.** The bias
start-up met its row (20 us after the ramp), but its cascode gate node carried 14 pF of L = 4 um
cascodes, charged by a 0.2 uA pull-up, and the start-up injector had only 0.34 V of drive at
ss_cold: the bias started about 4 us after the ramp, while the channel benches start their
records there. Without bias the OTA's output CM rose, pushed the x nodes' CM up in hold, starved
the input pair's tail and latched. Fix: cascodes at L = 1 um (W/L kept), a 1 uA pull-up on their
gate, and a second injector (XMS2, vgp to ground while `su` is high). The start-up bench now also
prints the error 4 us after a 1 us ramp: 0 % at every corner.

**F4. ngspice stopped at ss_cold with "timestep too small" on the clock pin** at clock edges
(track, sine and 33 of 40 offset seeds). abstol = 1e-13 (from 1e-12) let the track bench
through but not the sine and offset runs; a series resistor at the pin, a larger pin wire load,
chgtol = 1e-15, itl4 = 100 and trtol = 3 did not help. Cause, found by saving every node up to
the failing edge: the clock input stage. Its NMOS pass device (gate on vddl) lifts cin only to
vddl - Vt(body), about 0.5 V at ss_cold, right at the first inverter's threshold; each rising
clk edge crawled through the inverter's high-gain region for several ns until the keeper
finished it (clk to p1 took 7.4 ns at ss_cold). Fix: the first inverter's NMOS is L = 1 um (this
kit's longer devices have a threshold about 0.2 V lower) against a PMOS pull-up, so 0.5 V is a
firm high; clk to p1 is now 3 to 4 ns at ss_cold. abstol = 1e-13 stays in [spice] options and
benches/fixture.sp.

**F5. The new input stage then kicked ckb 0.12 V above vddl and 0.08 V below ground at
ff_cold** (1.34 to 1.38 V across the keeper and the next gates, `stress` bench): the fast cin edge
through the pass device coupled through the first inverter's gate-drain capacitance. Fix: an
8 kohm rppd in series with the pin (a 0.6 to 0.8 ns edge on cin), a 1.5 um pull-up and MOS
capacitors on ckb. Worst device voltage since: 1.2955 V at ff_cold, 1.3005 V at ff_hot.

**F6. Logic devices saw 1.32 to 1.33 V at ff_cold with vddl 38 mV below VDD:** the Miller kicks
of the phase edges (p2's drivers, the non-overlap feedback node fb2, which drives the NOR that the fix of F1
had widened) lifted inner nodes 40 to 50 mV above vddl. Fix: vddl's static load lowered to 22.8
kohm (4.2 % of VDD below VDD, 55 mV at 1.32 V, within the 30 to 60 mV of the plan) and the fb2
inverter widened.

**F7. The bias start-up's inner node msu swung to -0.9 V during the 1 us ramp at ff_cold**
(1.37 V across XMSP): the node sits between two 0.15 um devices and carried no capacitance in the
schematic. First fix: a 2 fF ideal capacitor (a wiring estimate) on msu and su; but abish_bias is
not drawn in this plan and two 0.15 um devices give the node a fraction of a fF, so the estimate
stood for nothing real. Fix now: a kit MIM capacitor (4 x 4 um, about 25 fF) from each node to
vdd, so both ride up with the ramp; XMSP then holds at most 1.03 V at ff_cold (channel stress
bench, `signoff sim ... stress --corner ff_cold`, 2026-12-25) and the start-up rows hold.

## Blocks (first cuts, block benches)

**F8. Bootstrap: gate released before Cb's bottom plate was grounded.** The top-plate charging
PMOS then saw vin + vddl, up to 2.2 V. Fix: the pull-down of the gate waits for NOR(ck, delayed
ck) while the bottom-plate switch (NAND of the same) grounds the plate at once; the transient
shows the plate grounded first by 0.24 to 0.84 ns.

**F9. Bootstrap: bottom plate floating at turn-on** was pulled to -0.2 to -0.3 V. Fix: the
bottom-plate switch stays on until the delayed clock rises.

**F10. Bootstrap: the textbook M7 held vin + Vt across it** (over 1.36 V at ff_cold). Fix: XM14
lifts the M7/M10 node to vddl while the switch is on.

**F11. Long-L NMOS switches do not conduct at 0.79 V at ss_cold** (233 kohm at 0.6 V, 100 Mohm at
0.79 V with the gate at 1.04 V). S5 and the CMFB switches got PMOS halves.

**F12. OTA: stage 1 remembered the last hold through Cc** (S5 kicks the stage-1 outputs; the
open-loop stage relaxes in about 0.5 us against a 95 ns track), +0.6 % in the held value.
Fix: 31 fF neutralising capacitors across the input pair's gate-drain overlap.

**F13. Bias: line sensitivity 45 %/V with long-L devices alone** (near-threshold NMOS lose 14 to
20 %/V to DIBL even at L = 4 to 10 um). Fix: NMOS cascodes in the core and the output, their gate
tracking the core's resistor drop.

**F14. Clock generator: a series resistor at a clock pin slowed its edge to 1.7 ns** and left
the driver's drain lightly loaded, kicked 35 mV above vddl. Fix: resistors in the drivers'
sources.

## Corners closed and the drawn core (after the first cut)

**F15. The held value remembered the previous sample: 0.78 mV at ss_cold.** The step bench's new
pairs (the same full-scale sample after the opposite and after the same previous sample) read
+0.50032 V after -FS and +0.49955 V after +FS at ss_cold (0.04 mV at tt), against a 0.5 mV row;
the old pairs compared holds after the same previous sample, where it cancels. Cause: F12's
mechanism once more. Stage 1 kept the last hold's differential state through track, and the
fixed 31 fF neutraliser matches the input pair's Cgd only at one bias. Fix: a stage-1 reset,
XMRS between g5p and g5n on p1 (the OTA gained the port p1). The step bench at ss_cold then
read 0.0006 mV on the schematic (`signoff sim` on a copy of the project, 2026-12-25). The same
bench over 8 mismatch seeds at ss_cold, outside CI (a private configuration with the row
settling at samples = 8, extracted core): 0.76 to 0.83 mV before the reset, all 8 seeds
missing the 0.5 mV row; 0.0004 to 0.0016 mV with it, all met (that run's clock generator was
an intermediate version of the one committed). On the committed circuits (bootstrap with the
0.5 um XM9, F18), `signoff sim signoff/abish.toml step --corner ss_cold --samples 8`: 0.0024 to
0.0039 mV, all met.


**F16. The sampling instant moved with the supply: 24 ps/mV at ss_cold.** clk reached p1's fall
through a pass device clipping at vddl - Vt, a keeper and an L = 1 um inverter: 4.1 ns at ss_cold,
with a relative sensitivity of about 6 per volt, and vddl follows VDD. With 10 mV of 1 MHz ripple
on VDD the sine at ss_cold read 58 dB SFDR (design review). Fix: a new clock input stage, a 4:1
rppd divider (the first gate sees 0.8 x clk, no device holds the pin's swing) into a
minimum-length inverter and a NAND, so that clk -> p1 is three gates and the p1 driver. The
channel's timing bench (benches/timing.sp) reads 0.82 ns and 0.78 ps/mV at ss_cold, 0.60 ns and
0.34 ps/mV at tt (`signoff sim` on a private configuration, extracted core, 2026-12-25).

**F17. The clock generator's block bench timed a circuit that did not exist.** It loaded p1 with
60 fF; in the channel p1 carries 0.29 pF, and vddl sags 0.10 to 0.16 V at each edge while the
bootstraps recharge Cb from it. In the channel p1 -> p1d was 1.85 ns at ss_cold (budget 1.5 ns)
and, with the first 11 kOhm feedback RC and a weaker p2 driver, p1d -> p2 4.3 ns (budget 4 ns);
with the source resistors first chosen, p1b, p1db and p2b, lighter than p1, had 0.21 to 0.23 ns
edges at ff_cold against 0.2 ns (figures from runs made during the redesign and quoted in
cells/abish_clkgen.sp; those runs were not kept). Fixes: the block bench carries the channel's
charge per edge as its loads; p1d taken from the p1 pin through two stages fewer; 8 kOhm
feedback RCs and 2u/4.4u p2 drivers; 200 to 1500 ohm source resistors sized per phase. The
channel's timing bench is the one that gates (rows p1d_after_p1 to gate_edge_slowest): at the
five corners p1 -> p1d reads 0.53 to 1.28 ns, the gaps 1.25 to 3.62 ns and the edges 0.25 to
0.90 ns (`signoff sim`, private configuration, extracted core, 2026-12-25).

**F18. Each sample kicked 0.54 to 0.73 pC back into the input source.** At p1d's fall the turn-off
order that protects XM3 (F8) grounds Cb's bottom plate through XM4 while g still rides on the
top plate, so XM9 stays fully on (Vgs = Vcb) and, with XM4, pulls the input node behind the
500 ohm source down: 233 mV at ss_cold, 460 mV at ff_cold (timing bench, extracted core). Fix:
XM9 from 4 um (ng = 2) to 0.5 um; it only has to lift the bottom plate to vin at turn-on, which
0.5 um does within 4 mV 3 ns after ck rises (ss_cold, vin 0.91 V; 0.3 um lags by 48 mV). With
XM9 narrow the bottom plate fell faster than g could follow through XM8, and XM9's |Vgd| reached
1.328 V at the fast, cold, wcs crossing (switch_stress block bench); XMC5 from 1 to 4 um slows
m4g's rise back (2 and 3 um still gave 1.321 and 1.318 V; a weaker XMP3 cut the turn-off order's
margin to 0.21 ns). After both: 0.10 to 0.11 pC and a 43 to 103 mV dip at ss_cold, ff_cold and
ff_hot; sine at ss_cold 95.0 dB (was 92.2). All these figures are from `signoff sim` runs on a
copy of the project, 2026-12-25; the README gives the CI run's.

**F19. The channel's planted fault stopped applying.** The patch that swaps the OTA's summing
nodes carried the channel top's old lines as context; the OTA's new p1 port (F15) and the wire
loads moved them, and the CI run of 2026-12-25 ended with the fault check in error ("1 out of 1
hunk FAILED"), every spec row met. Fix: the patch remade against cells/abish_th.sp, and a pytest
case (tests/test_faults.py) that applies every planted patch to the tree with `patch --dry-run`.

**F20. The hold operating point sat at the wrong output common mode.** The loop deck's DC paths
were 1 Gohm. At cmfb the output PMOS gates' tunnelling current (about 0.14 nA) outweighed that
path and held cmfb near vbcm, so the operating point of the hold configuration had its output CM
at 0.46 V in place of vocm = 0.6 V (tt; the loop bench's own operating-point line), and about
60 pA of leakage on x moved x 57 mV from the level its path stands for. Found while the model's
hold deck, which reuses that circuit, swept the OTA over its output swing. Fix: x paths 100 Mohm
(corner about 600 Hz with the 2.6 pF on x), cmfb 10 Mohm (CM only, corner about 11 kHz), all
noiseless (noisy=0) for the noise analysis; output CM 0.5986 V and x 0.354 V (target 0.35) at tt,
PM 106.5 deg (was 106.3) and CM PM 126.7 deg (was 127.2), `signoff sim ... loop --corner tt`,
2026-12-25.

**F21. The output noise row was missed by 40 %.** The model's first run (hold deck: the channel
held in hold, loop closed, DC paths noiseless, output noise integrated 1 kHz to 10 GHz) read
212.6 uV of hold-phase noise at tt and 267 uV at ss_hot; with the sampled charge 2kT/(beta Cs)
(79 uV) 280 uV at ss_hot against the 200 uV limit (budget 160, hold 135). Cause: the OTA sized for
speed alone. Above the loop's unity gain (31 MHz at ss_hot) the output stage's own channel noise
(XM5, and XM7 with W/L 240 at 200 uA: gm7 2.4 mS, 90 uV each at tt) sees an output impedance of
about (1 + Cg5/Cc)/gm5 with an inductive part Cg5 Rz/gm5 that resonates with the 1.7 pF load near
100 MHz (12 nV/rtHz to 30 MHz, 16.7 at 100 MHz); below it the input pair's noise goes as
kT/(beta Cc). Attempts, each with the hold deck at ss_hot (hold / total), by a helper on a copy of
the project, 2026-12-25:
1. XM7 W/L 240 to 60 at L = 1 um, the same gate area (gm7 to 1.4 mS): 245 / 259 uV; with Rz
   1.3 kohm to 650 ohm against the peak and its own noise: 232 / 247 uV (PM 81 deg at ss_hot).
2. Also Cc 1.6 to 2.4 pF, the tail 120 to 180 uA and the stage-1 loads 1.5 x (unity gain kept):
   212 / 228 uV.
3. Also 1 pF of load a side inside the OTA (the output stage's kT/C_L): 187 / 205 uV; with Cc
   2.7 pF and 1.5 pF a side: 170 / 190 uV, PM 74 deg at ss_hot, 85 at ss_cold, 79 at ff_hot,
   unity gain 27 MHz at ss_hot and ss_cold.
Adopted: attempt 3 (cells/abish_ota.sp), the row met with its noise split missing the
architecture's budgets (hold 170 against 135, total 190 against 160; listed in the README). It
costs OTA gain: the hold loop's DC gain is 51 dB at the swing ends at ss_hot (was 58), so the
OTA's gain over the swing is the largest distortion term there (-78.9 dBc, budget -76); supply
0.74 mA at tt (was 0.68). Checks run on the change (signoff sim, one corner each): settling
0.0013 mV at ss_cold, loop PM 79 deg and CM PM 115 deg at ff_hot, SFDR 98.8 dB and 0.744 mA at
tt (the helper's runs); inner loops at tt, ss_hot, ss_cold, ff_hot; function 0.96 mV at ss_hot.

**F22. The inner-loop margin read 462 deg.** After F21 the stage-1 CM loop's continuous phase
(ngspice's cph) started a turn up, and benches/inner_loops.py printed 180 + 282.5 deg: a met row
on a meaningless figure (the margin is 102.5 deg). Fix: the bench takes the margin in its
principal range (-180, 180] and says when it wrapped; a pytest case holds the wrap.

**F23. The model missed the transistors' SFDR by 3.5 dB at tt.** The model bench's first build
took the static transfer from its block benches alone: the sampler's (sampling bench, an ideal
readout in place of the OTA) and the OTA's input over the output swing (hold deck, a DC sweep of
the sampled value with cmfb tied through 10 Mohm to the level an ideal SC CMFB settles to). It read 102.24 dB on the
64-point, 31-cycle record against the transistors' 98.76 dB (the bench's own sine run, bin 29),
a gap of 3.48 dB against the 3 dB limit (`signoff sim signoff/abish.toml model --corner tt`,
2026-12-25). Cause: the channel's static transfer is more curved than the two blocks' together.
The track bench's five held levels at tt gave a cubic near -1.6e-4 /V^2 (about -100 dBc of third
harmonic), the blocks' chain -1.2e-4 (-102.3 dBc); the transistors' third harmonic sits within 2
deg of the OTA term's phase, so it is a static, in-phase term. The sampling bench with the real
OTA and CMFB in place of its readout showed why the chain can not stand in for it: its output
common mode climbs from 0.22 V to 0.60 V over the first 20 periods through the switched-capacitor
CMFB, so the hold loop's curvature depends on where that settles. Fix: a channel bench
(benches/model/channel.sp): the whole channel, started as the sine bench starts it, samples a
nine-level DC staircase from the sine record's first hold and is read as the sine bench reads.
The model refers those held values back through the loop equation to the sampled value, so the
chain holds the channel's static transfer, and the part the sampler and the OTA's DC sweep do
not explain is its own term in the table (-112.1 dBc at tt, -91.1 dBc at ss_hot). With it the
model reads 99.88 dB at tt (gap 1.12 dB; run outside signoff with signoff's tt files, the
transistors' 98.76 dB from the run above) and 77.03 dB at ss_hot (`signoff sim ... model
--corner ss_hot`, 2026-12-25). It costs the bench 1.6 min at tt and 1.7 min at ss_hot (4.0 min
there in all, against 5). The transistors' figure, checked once at a tighter tolerance (the
sine deck with reltol 1e-5 in place of 1e-4, through ngspice with signoff's tt files, 9.0 min on
one thread, 2026-12-25): 100.00 dB, 1.24 dB above the 1e-4 run; the model's 99.88 dB lies 0.12 dB
from it. The model bench and CI keep reltol 1e-4, so the row compares figures made alike.

**F24. The first clock edge after a stopped clock puts 1.3148 V on two CMFB switches (mended, F25 to F27).**
The CI run of b30b76e (after the OTA of F21) read the device_voltage row at 1.3148 V at ff_hot
(row 1.32 V, met; design budget 1.30 V, missed): |Vgs| of the CMFB's PMOS refresh switches
XS3PP/XS3NP at 5101.24 ns, the first clk edge of the `stress` bench, which holds the clock in
track until 5.1 us. Read from that run's stress.raw: through the stopped clock the output common
mode rests at 0.164 V (cmfb 0.704 V against vbcm 0.644 V from 1.5 us on, steady, so not a
leak but the state power-up left: without clock edges the switched-capacitor CMFB has no DC
information), the refresh plate trp sits at the output, and the p1 edge kicks it below ground
while p2b is still at vddl. With the earlier OTA the stress bench's worst device was 1.2905 V in
the core, so the output stage of F21 moved that resting state. Cause: nothing defines the output
common mode while the clock is stopped. Not mended in this release (the row is met, its margin 5
mV); the fix in view is a DC definition of cmfb with the clock stopped (for example cmfb to vbcm
in track, where the OTA's replica makes vbcm the level for output CM = vocm), which changes the
CMFB's operation and needs the whole channel re-run. The datasheet lists it under the limits of
this release.
Mended in the next release: a keeper in the CMFB holds the output CM at vocm while the clock is
stopped in track, and the clock generator forces track after a clock that stopped high (F25 to
F27). The stress bench's old case (clock held in track through power-up, first edge at 5.1 us)
read 1.2902 V at ff_hot with the keeper (`signoff sim signoff/abish.toml stress --corner ff_hot`,
2026-12-26; the worst device then an extracted device of the core, no CMFB switch among the
five worst).

**F25. The keeper's first form let vdd into cmfb.** The first keeper (a five-transistor amplifier,
trp/trn against vocm, its output the drains of the vocm pair and of a PMOS mirror on cmfb) held
the output CM at vocm in a 20 us stop in track (restart bench, first sample within 0.07 mV at
ff_hot) and took the stress bench's ff_hot figure from 1.3148 to 1.2902 V; but the loop deck's
hold operating point at ss_hot then settled with the outputs at 0.17 to 0.21 V, x at 6 to 17 mV
and vbcm at 0.37 V, so no loop margin could be read there. Cause: two. In hold the keeper
sensed vocm against vocm, but its output, a conductance of about 0.1 uS against a rest point 0.1
to 0.2 V from cmfb's level, still carried tens of nA (DC sweep of the cell in hold at tt, ss_hot,
ff_hot, ss_cold), which the sense caps integrate into the held output CM; and with its tail
switched off the vocm pair's drains on cmfb let vdd through the PMOS diode, the sensing pair and
the vocm pair in series into cmfb (found by taking the keeper's devices out of the extracted
deck one group at a time: the operating point came right with the pairs out). Fix: the tail is
switched on in track only (XKS on p1), and the output is taken through mirrors so that cmfb
meets only a PMOS drain from vdd and an NMOS drain from vss, each off with the tail. The hold
operating point at ss_hot and ss_cold is then the release's (output CM 0.5375 and 0.5366 V),
hold margins 72.5 and 85.1 deg, CM 129.7 and 109.9 deg; in track the CM margin is 99.2 and 97.2
deg with the output CM 2 mV above vocm (`signoff sim ... loop --corner ss_hot,ss_cold`,
2026-12-26). A nodeset on the outputs and x, tried on the way, put the hold operating point at
ss_cold on the wrong solution (output CM 0.435 V): the deck keeps nodesets on the six phases
only.


**F26. The first sample after a 20 us stop in hold was 120 mV off.** The restart bench's first
runs (the keeper in, the clock generator of the release: a hold lasts as long as the clock stays
high) read the first held sample after a 20 us stop in hold 120.3 mV from the settled value at
ff_hot, 2.05 mV at tt and 0.38 mV at ss_cold (row 0.5 mV); after the 20 us stop in track, 0.07,
0.0003 and 0.002 mV (`signoff sim signoff/abish.toml restart --corner C`, 2026-12-26). Cause: in
hold x floats and cmfb floats on the sense caps (the keeper senses vocm there, and is off); over
20 us at 125 C leakage walks the output common mode far enough that the first hold after the
restart starts from a CM the loop does not recover within one sample. Fix: a hold does not
outlast a clock that stopped high: the clock generator's idle detector (an rppd/MIM timer, reset
while the clock is low) forces track after 2.4 us (ff_hot) to 4.3 us (ss_cold), and track is the
defined idle state.

**F27. A power-down with the clock running leaves 1.41 V on the input switch's gate devices (not
mended).** A first form of the extended stress bench let the supply fall to 0 in 0.5 us with the
clock running and the inputs applied, then ramped it up again. At ff_cold it read 1.4077 V across
the devices of the positive input bootstrap's gate node (its switch gate at 1.408 V, vddl at 0)
once the supply reached 0 (`signoff sim signoff/abish.toml stress --corner ff_cold`, 2026-12-26).
Cause: the supply collapsed during track, with the input switch on; its Cb, charged to about
0.6 V at the falling supply, rides on the input (0.8 V), and with no supply nothing turns the
switch off or discharges Cb but leakage, which at -40 C takes far longer than the bench. Not
mended: the specification's device-voltage row holds over the operating range, and a power-down
is outside it; the stress bench powers up twice (clk held high, and the clock running), without
a power-down, and the datasheet lists a fast power-down with the inputs applied under the limits
of the release. Tried since: a supply-collapse detector in the clock generator (F39), which
took the event's stress to 1.2884 V at ff_cold (the stress bench's power-down, F38) but was taken
out again (F42). Mended by F44's detector: the stress bench's power cycle reads 1.2899 V at
ff_cold, as in normal operation (F45).

**F28. The restart bench stopped at ss_cold when the idle detector fired.** With the clock made as
vdd x min(1, sum of bursts and a held level), ngspice stopped ("timestep too small", node clk)
at the instant the idle detector forced track in the stop in hold (14.95 us with 6 us stops,
28.95 us with 20 us). A looser abstol (1e-12) failed the same way; a plain sum, with the held
level rising while the last pulse falls, ran through (first sample 0.0045 mV off at ss_cold).
Cause: Newton's iteration on min's kink. Fix: the plain sum, then (with the clock receiver in) the
bursts as PULSE sources in series; and the largest step 5 ns in place of 10 ns: at 10 ns ngspice
stopped the same way on an ordinary clock edge after a long step at tt (1.9 us) and ff_cold
(1.5 us), where 5 ns and 2 ns ran through (the deck cut at 3 us at tt, 2026-12-26). At ss_cold
the run still stopped where the idle detector fired (28.95 us), in the middle of its Schmitt's
flip (nidle falling from 0.97 to 0.93 V over the last 50 ns, tidle creeping at 0.71 V): with only
its own gates on nidle the flip was a step of picoseconds into the first stage. reltol 1e-3 or a
2 ns largest step ran through (0.0048 and 0.0052 mV), but the first loosens every held value to
the size of the row and the second costs the bench 3.3 min a corner. Fix in the circuit: 20 fF of
MOS gate on nidle (XMCNI), an edge of about a nanosecond into the first stage (the lesson of F5:
no abrupt step into a ratioed node); the deck then ran through at ss_cold with a 5 ns step
(0.004 mV).

**F29. The noise row's fast corner read 201.5 uVrms.** The model at ff_hot read 201.5 uVrms, 13.6
uV over its reading at ss_hot, where the specification's row sits (`make model-all` of the
release). Cause: not the wider hold loop, as first thought: every OTA term of the model's noise
table is about 1.2 times larger in power at ff_hot than at ss_hot, the ratio of the MIM corners
(bcs against wcs: Cs 1.813 against 2.213 pF), since each goes as kT over an on-chip MIM capacitor;
the sampled-charge term rises alike (79.2 to 90.1 uV). Cutting every OTA current by 1.4 at
ff_hot moved the hold-phase noise by 0.8 uV. Attempts, each with the model's hold deck alone
(hold-phase noise at ff_hot, was 180.2 uV; 170.4 at ss_hot), by a helper on a copy of the
project, 2026-12-26:
1. every OTA current divided by 1.4 at ff_hot (an experiment): 179.4 uV;
2. Cc 1.25 x (3.4 pF): 168.3 uV, but the loop's unity gain 23.0 MHz at ss_cold, under the 25 MHz
   budget;
3. Cc 1.25 x with 22 % more tail current and the loads scaled: 171.2 uV, OTA gain 1.5 dB lower
   and the ss_cold operating point found only by the transient fallback at 0.439 V of output CM;
4. the stage-1 loads lengthened from 4 to 8 um: 175.6 uV, XM3A in triode, OTA gain 60.9 to
   52.8 dB at ff_hot;
5. output load 1.25 x: 175.1 uV; 6. Rz 400 ohm: 185.2 uV (the noise peaks), PM 69 deg;
7 to 10. Cc and load together in four ratios: 158 to 165 uV, each with the unity gain at 23.0 to
   25.8 MHz at ss_cold, at or under the budget;
11. output load 3.0 pF a side (was 1.5), Cc unchanged, Rz 650 to 1000 ohm: 162.1 to 163.9 uV;
   the PM at ss_hot 62.7 deg at 650 ohm, 75.6 deg at 1 kohm.
Adopted: 11 with Rz 1 kohm (cells/abish_ota.sp). The model then reads 185.8 uVrms at ff_hot
(row noise_fast, 200) and 172.9 at ss_hot (row noise), hold part 153.7 uV at ss_hot against the
135 uV budget; 144.1 at tt, 118.3 at ss_cold, 136.8 at ff_cold; loop PM 75.6 deg at ss_hot, SFDR
76.98 dB at ss_hot and 99.68 dB at tt, settling 0.0018 mV at ss_cold, supply 0.744 mA at tt;
slew 30 V/us at ss_cold (was 33, budget 40; no row reads it). The limits file's reason for the
sndr_model row ("noise is largest at the slow hot corner") no longer holds; that file is the
lock's owner's.

**F30. The loop deck's hold operating point has a second solution.** While the loop deck learned
to run in track (S3 drives x there, the input switches' bootstraps are on), a DC path on the
input bootstraps' Cb, left in hold where it carries no current, made ngspice settle the hold
operating point at ss_cold with the output CM at 0.435 V in place of 0.537 V (S4's Cb at 0.63 V,
hold margin 82.0 against 85.1 deg); so did a nodeset on the outputs and x (F25). Fix: each
bootstrap's path only in the phase where that bootstrap is on; nodesets on the six phases only;
the deck prints vocm beside the output CM, so a wrong operating point shows in its log.

**F31. The clock receiver's first Schmitt crawled at ss_cold.** A six-device Schmitt behind the
receiver's NMOS pass device had its upper threshold lifted by its NMOS-side feedback to 0.54 V on
the pass device's output, against the pass device's clip of about 0.58 V (vddl - Vt with body
effect at ss_cold): the output node crawled for 2 ns and the receiver took 3.3 ns. Fix
(cells/abish_rx.sp): hysteresis on the PMOS side only, an L = 0.5 um input NMOS and an L = 1 um
pass device (lower thresholds in this kit): upper threshold about 0.38 V, delay 0.75 ns at
ss_cold (block bench benches/blocks/rx.sp, by a helper on a copy, 2026-12-26).

**F32. The receiver's full-swing edge kicked the clock generator's x past the budget.** With the
receiver in place of the divider, ck's fall made ckb rise fast, and ckb kicked x (held then only
by the 0.5 um XMXP2) through XMXP1's gate-drain capacitance: 1.3145 V across XMXN1/XMXP2 at
ff_cold (stress bench). A source resistor under the receiver's output NMOS slowed ck's fall but
left ck weakly held low, and the receiver's inner node then kicked ck 37 mV below ground (1.3029
V). Fix: MOS capacitors on x (XMCX, 1.3000 V) and on ckb (XMCKB): 1.2877 V at ff_cold
(`signoff sim signoff/abish.toml stress --corner ff_cold`, helper's copy, 2026-12-26).

**F33. The loop deck's operating point with clk held high was the idle state.** With the idle
detector in the clock generator, an operating point with clk held high is a clock stopped high
for ever: the detector forces track, so the loop deck would have measured the track network as
the hold. Fix: the deck holds the detector's timer node discharged (Vtidle), as in the first
microseconds of a hold.

**F34. The receiver raised the sampling sensitivity.** clk to p1's fall now passes the receiver
(RC, pass device, Schmitt, inverter): 1.43 to 1.50 ns at ss_cold, and the sampling instant moves
3.46 ps/mV with the supply there (0.86 with the divider; row 8 ps/mV, the helper's aim 3).
Widening the receiver's Schmitt from 1.5u/0.4u to 3u/0.8u took its share from 2.1 to 1.75
ps/mV. Left as it is: the row is met with 4.5 ps/mV to spare; docs/ripple.md's ripple record is
re-run on it.


**F35. At fs, 1.32 V, 125 C a long hold runs the output common mode up to the rail (mended).** The
stress bench at the crossings (`signoff sim benches/crossings.toml stress --corner
ss_hot_hv,sf_hot_hv,fs_hot_hv`, 2026-12-26, outside CI) read 1.2854 V at ss, 1.2934 V at sf and
1.3077 V (clk held high at power-up) / 1.3095 V (clock running) at fs, 1.32 V, 125 C: over the
1.30 V budget at fs, under the 1.32 V limit. The worst devices are S4's bootstrap (its Cb's
bottom-plate device XM4, extracted x17/x70/x126) at the clock's fall after the bench's 400 ns stop
in hold. Read from that run's stress.raw: through the stop the output common mode and x rise
together, slowly and then faster (CM 0.68 V at 4.34 us, 0.74 at 4.50, 0.84 at 4.70, 1.05 at
4.78; x 0.44 to 0.80 V; cmfb and vbcm follow), so the output reaches 1.30 V when S4 opens. At
ff_hot, ss_hot_hv and sf_hot_hv the same stop settles (CM 0.69 V, x 0.46 V, flat from 4.5 us).
The channel of the release, run on the same bench at fs (its own OTA and CMFB), did not drift:
its output CM sat at 0.566 V (the switched-capacitor CMFB alone, below vocm = 0.66 V), x at 0.34
V; it failed the limit elsewhere (1.3301 V on the CMFB's XS3PP at the first edges, F24). The
present channel with the release's OTA drifted faster (1.3187 V). So the drift appears once the
output CM sits at vocm: in hold x takes vcmi + (output CM - the sampled input's CM), 0.44 V at
1.32 V, the top of the OTA's input CM range (Architecture, "Budgets": 0.26 to 0.44 V), and at fs
and 125 C something there feeds the output CM back positively with a time constant of about
150 ns; the mechanism is not pinned down (not simulated further). Normal 100 ns holds end
before it grows (the five named corners: 1.2879 V at most). It bounded a hold at fs, 1.32 V, 125 C to a few
hundred ns, which matters for a clock stopped high (the idle detector forces track after 2.4
to 4.3 us; `make idle-long` read 1.321 V there after a 1 ms stop in hold) and for the second
sample rate's 1.6 us holds. The OTA's tail then showed the loop: through the stop the tail node
rose from 0.97 to 1.22 V (x 0.45 to 0.80 V) and stage 1's outputs fell from 0.42 to 0.15 V: at
that corner the slow PMOS pair puts the tail near 1.0 V with x at 0.45 V, where XM0 (W/L 72,
Vdsat about 0.32 V) leaves saturation; its current falls with the tail's rise, stage 1's CM with
it, the output stage sinks less, the output CM rises and x follows through Cs. Fix: XMB0, XM0
and XMP8 twice as wide at the same currents (W/L 144 for XM0; the bias benches' copies of XMB0
and the keeper's XKB follow): the same stop at fs settles (output CM 0.699 V, x 0.468 V, tail
0.993 V, flat from 4.5 us) and the stress bench reads 1.2852 V there (`signoff sim
benches/crossings.toml stress --corner fs_hot_hv`, 2026-12-26). Checked after the change
(`signoff sim signoff/abish.toml ...`, 2026-12-26): loop and inner_loops at all five corners in
both phases (hold PM 74.8 deg at ss_hot at least, CM 106.3 deg, CM in track 94.1 deg, stage-1
CM 84.2 deg, replica 89.7 deg), step at all five corners (0.0061 mV at most), sine at ss_hot
(75.98 dB, was 76.69), the model at ff_hot (190.3 uVrms).

**F36. The model bench at ss_cold stops on its hold deck's second operating point (open).** `make
model-all` after the keeper, the clock receiver and the OTA of F29 (and again after F35's change)
failed at ss_cold: the model rejected a slew rate of 3.48 V/ns read from its hold deck's step,
whose operating point had the outputs at 0.439 V in place of vocm = 0.54 V and x at 0.20 V
(`signoff sim signoff/abish.toml model --corner ss_cold`, 2026-12-26). The hold deck reuses the
loop deck's circuit with its DC paths, which allow that second solution (F30); the loop bench
itself lands on the right one at ss_cold (output CM 0.5366 V), the model's deck, with the OTA
probed through 1 ohm resistors, on the wrong one. ss_cold is none of the model rows' corners
(tt, ss_hot, ff_hot), so CI does not run it; the datasheet's ss_cold model figures are from the
helper's run before the keeper (noise 118.3 uVrms) and say so. The CI run of 10d0354 showed
the same in the loop bench itself: its hold operating point at ss_cold was reached by ngspice's
transient fallback (signoff's note on that run) with the outputs at 0.438 V and x at 0.199 V,
so the stability row's ss_cold figure (84.91 deg, met) is read on that state; the track run
and the other corners converged (output CM within 1.5 mV of vocm, ff_hot's hold 0.724 V
against 0.66). Tried, 2026-12-26, each on that deck at ss_cold: x's DC path referred to vocm in
place of plate a's CM, 1 Gohm paths on the keeper's inner nodes, the keeper taken out, the
former tail mirror, nodesets on the receiver: gmin and source stepping still failed and the
fallback landed on the same state; `.options rshunt=1e10` converged on the right state (output
CM 0.537 V) but moved the hold margin at tt to 55.8 deg (from 83.9; it also shunts the kit
models' inner nodes), so it was not kept. The fallback's default transient (10 us) is shorter
than x's DC path's time constant (100 Mohm x 2.6 pF, 260 us): `optran 1 1 1 100n 500u 0` before
`op` let the same fallback settle on the right state (output CM 0.5366 V, x 0.267 V), a trial
on that deck only, not run through the benches or CI. The stability margin barely depends on the
state: 84.91 deg on the unsettled one in CI, 85.06 deg on the right one before the clock path
came in (loop bench, 2026-12-26). Open, in signoff/pending: the loop deck's hold operating point
at ss_cold (next step: a converging operating point, or a settled fallback in the loop, inner
loops and model decks alike).


## Power events, run time and the loop decks (the design review of the idle release, V1 to V7)

**F36, continued: the settled fallback (mended at ss_cold; ff_hot open).** The loop, inner-loop
and model decks (benches/loop.sp, benches/inner_loops.py, benches/model/hold.sp and
hold_offset.sp) now run `optran 1 1 1 400n 1m 0` before their operating point: where Newton, gmin
and source stepping fail (hold at ss_cold only) ngspice's transient fallback runs 1 ms, about
four of x's 260 us time constants, and ends with x 0.3 mV from the point Newton converges to when
started from that state (0.2588 against 0.2585 V; a helper's trial on the deck, 2026-12-26);
100 us left x 22 mV off and 500 us 4 mV; 1 us steps stopped with "timestep too small". Also
tried by the helper, none converging: nodesets on the top-level nodes alone or on any single
block's nodes (in the complete set only the receiver's could be dropped), gshunt 1e-12 and
1e-14, KLU, a looser pivot tolerance, itl1 = 2000; a plain `tran uic` from zero lands on a third
state (output CM 0.91 V). At ss_cold the hold operating point now has the output CM at 0.5366 V
against 0.5430 V in the channel's transient hold (a private channel deck, inputs at 0.55 V), the
hold margin 86.86 deg (84.91 on the unsettled state), and the model bench runs through at all
five corners (`signoff sim signoff/abish.toml model --corner C`, 2026-12-26: noise 118.8 uVrms
at ss_cold). Cost: the loop bench at ss_cold 1 min 43 s for both phases against 1 min 0 s,
inner_loops 83 s against 43 s (one run beside another). Each deck prints op_out_cm_v; the sine
bench prints the transient hold's, hold_cm_v, at every corner. Open (signoff/pending,
loop_op_ff_hot): at ff_hot the decks' converged hold point sits 39 mV above the transient hold
(output CM 0.7252 against 0.6859 V, x 0.535 against 0.456 V): about 300 pA of leakage through
x's 100 Mohm path lifts x 30 mV over its target. Tried since (F43): x on 1 Mohm at DC (100 Mohm kept
for the ac runs) holds x within 0.3 mV of its target and leaves the output CM at 0.7245 V, so x's
leakage is not the cause; cmfb's DC path is (at 1 Mohm the output CM fell to 0.6607 V, 25 mV
under the transient hold, and the CM margin from 114.8 to 103.2 deg): still open. Seen on the way,
no row reads it: in the model's hold step at ss_cold the output was still 21.8 mV off at 89 ns
(slew 12 V/us, against 43 to 68 V/us at the other corners); cause not found.

**F37. A clock before the supply puts 1.3212 V across the clock receiver's pass device (open).**
With clk swinging 0 to 1.32 V while VDD was still 0 (the bench's clock runs whether or not the
channel is powered), abish_rx's pass device XMPS, gated by vddl = 0, held the pin's level: 1.3212
V Vds at ff_cold, 1.3206 V Vgs at ff_hot (design review, V4; reproduced by a first form of the
stress bench's clkup = 0 run: `signoff sim signoff/abish.toml stress --corner ff_cold --at
clkup=0`, 2026-12-26, 1.3212 V on XMPS at 301 ns; with the clock staying at 1.32 V while the
supply fell, 1.3577 V on XMPS). Cause: the gate sits on vddl, which is 0 without the supply.
Attempt 1 (a helper's, cells/abish_rx.sp): the gate on a node g held at vddl by 500 kohm of
rppd and lifted from the pin by a PMOS diode while the supply is down, so gate and drain share
the pin's level; worst in the channel 1.2893 V at ff_cold, VIH/VIL within 0.6 mV, the pin
feeding vddl with 1.6 to 5.0 uA while high with VDD = 0. It broke the operating point of the
loop, inner-loop and model decks (F41) and was taken out again. Attempt 2: the same with g on 100
kohm: the inner-loop deck at tt converged, but the loop deck in track at ff_cold and ss_hot did
not (F41). Attempt 3 (the helper's, on the block deck): a second pass device in series gated by
vddl slowed the rising delay at ss_cold from 0.83 to 1.02 ns; two diodes in series left 1.287 V
on XMPS at ff_cold; not taken further. Mended by F45 (the same receiver with an NMOS diode) with
F43 (the decks' operating point); the stress bench's clkup = 0 run holds the event.

**F38. The stress bench's first power-down missed F27's state.** Its first form let the supply
fall from mid-hold (5.35 us, clk high): 1.2879 V at ff_cold, the events before it unchanged. A
helper's sweep of the fall's start on a private deck (0.5 us fall, ff_cold; 2.5, 2.55, 2.6,
2.65 us) read 1.394 V only for the fall that starts at clk's fall (2.6 us), 1.2878 V for the
others. Cause: F27's state needs the input switch on, with its Cb charged, when the logic
stops working; of the four start times only the one at clk's fall left it so (why that one alone
was not traced further). Fix: the bench's fall starts at clk's fall (5.4 us): 1.3947 V at
ff_cold on the unmended circuit (`signoff sim signoff/abish.toml stress --corner ff_cold`,
2026-12-26), F27's figure. The power cycle left the stress bench again with the detector (F42);
benches/blocks/powerdown.sp (benches/powerdown.toml, outside CI) keeps the event.

**F39. The supply-collapse detector, first cuts (taken out, F42).** The fix tried for F27 (a helper's,
cells/abish_clkgen.sp): a detector holds every phase low (p1 through fb2, p2 through v; p1d
follows p1) while VDD is below a trip that follows the logic's own limit, so no bootstrap is on
when the logic stops, XM3 lets Cb's top plate follow vddl down, and every switch gate stays at 0
(input switch g - vddl at most 0.83 V over a 0.5 us fall at ff_cold, against 1.394 V; private
deck benches/blocks/powerdown.sp, `signoff sim benches/powerdown.toml powerdown`, 2026-12-26).
Failed on the way, each on that deck at ff_cold unless named: (1) a long PMOS load (0.15/10 um,
gate at vss) against the sensing NMOS never tripped at ff_hot: the square-law load had almost no
current left at the NMOS's trip; an rppd load instead. (2) 1 Mohm with 10 fF on its node never
pulled pok low in the 0.5 us fall: the resistor's own capacitance lagged by tens of ns; smaller
R, no capacitor. (3) With 500 kohm pok fell only at VDD = 0.60 V, as the clock fell: a 15 ns
runt on p1d half-turned on the input switch at vddl = 0.5 V, its pull-down could not pull g down,
and over the 5 us off g crept up to 1.03 V as Cb's bottom plate leaked toward vin; 333 kohm and
2 pF on the tap (pok at 0.64 to 0.70 V, clean turn-off). (4) A pok device in series with x's
stack added 80 ps to p2 -> p1 at ss_cold; forcing through fb2b put 1.2906 V across the new
pull-down at ff_cold (x's kick on fb2b); the force through fb2 with a 4 um series device costs
29 ps. (5) The detector's resistor fed from vddl lowered vddl by 3 mV and slowed clk -> p1 by 10
ps at ss_cold (its current through vddl's 1 kohm); fed from vdd. Left as found: the trip sits at
VDD = 0.94 V at ss_cold (DC, the stage alone), 0.14 V under the supply's lowest operating value,
and on a 1 us power-up ramp at ss_cold pok releases at 1.011 V; the offset bench's 40 mismatch
seeds at ss_cold are the runs that would show a seed that trips in operation. The first power-up
is held off until the trip: with the clock running through the ramp, the first sample within
0.5 mV came 0.2 us later at tt and 0.4 us later at ss_cold than before (the channel benches start
their clock 0.3 us after the ramp's end).

**F40. ngspice stops with "timestep too small" at a 10 ns largest step (open; design review V6).**
Decks outside the project stopped at clock edges and at the idle detector's flip with a 10 ns
largest step. Reproduced by two helpers (signoff sim, 2026-12-26): the restart bench at
`--at tmx=10e-9` stopped at ss_cold at 1.5 us with the receiver of this release; with F37's
first receiver (since taken out, F41) it ran through at tt (0.0015 mV), ss_cold (0.0015 mV),
ss_hot (0.0162 mV) and fs, 1.32 V, 125 C (0.0114 mV), and stopped at ff_cold (27.16 us) and
ff_hot (27.12 us), both at the idle detector's flip; with the clock from a behavioural source
(vdd x a unit pulse) it ran through at ff_hot (0.0572 mV) and ff_cold (0.0006 mV). With ngspice's default options (trap, reltol 1e-3,
abstol 1e-12) it stopped at ordinary clock falls: ff_cold at 2.206 us and ff_hot at 1.805 us at
10 ns, ff_hot also at 5 ns. A first form of the stress bench's clkup = 0 run (the clock before
the supply) stopped the same way at a 2 ns step at ss_cold (2.94 us, during the supply ramp; at
1 ns it ran through; the stress bench is back at its 0.5 ns with the power events out, F42). Cause, as far
as it was traced: with `set ngdebug` every stop reads "non-convergence, node clk is nan": a Newton
iterate runs away (the rppd model warns of internal voltages above its 9.9e9 V bound, on
resistors across the OTA and bias), becomes NaN, and every smaller step retries from it; "clk"
is only the first free node in ngspice's order (vdd, vddq and ckdrv are held by sources). Where
it strikes follows no node, block or tolerance. Tried, each still stopping somewhere (a helper's
copies, one change at a time): capacitance on clk (200 fF), on the pin (150 fF MIM), on the
receiver's inner nodes, on the idle Schmitt's inner nodes (5 fF) and on nidle; an ideal 8 kohm
in place of the pin's rppd, the rppd reversed, its body on vddl, every rppd replaced by an ideal
R and C; a behavioural receiver; the idle Schmitt replaced by three inverters; the clock
generator's MOS capacitors as MIM; a 50 kohm rppd inside the idle Schmitt; 1 Gohm to ground on
every node of one block; solver options (itl4 100, trap, gmin 1e-10, vntol 1e-3, reltol 1e-3,
abstol 1e-9 or 1e-12, pivrel, pivtol, rshunt 1e9, KLU). Some let one case through and moved the
stop to another. No fix in the circuit; the project's benches run at 5 ns (restart), 1 ns (the
other channel benches) and 0.5 ns (stress) with its options (gear, reltol 1e-4, abstol 1e-13), where every run
went through; the datasheet states that step and those options for an integrator's run. Open
in signoff/pending (sim_step).

**F41. The new clock receiver broke the loop decks' operating point (receiver taken out).** After
F37's receiver came in, `make model-all` stopped at ff_cold (the hold deck: "Transient op failed,
timestep too small", then "trouble with node xrx.a"), and the CI run of 84dbf41 (stopped by hand
once this was seen) found the loop bench's operating point lost at ff_cold in hold and at ss_hot
in track, where Newton or the settled fallback had found it before. Two copies of the project,
each with one cell of the release before, showed the cause: the old receiver with the new clock
generator converged (82.31 deg at ff_cold), the new receiver with the old clock generator
failed. Tried (signoff sim, 2026-12-26): the receiver's pin-side node and g in the loop deck's
nodeset (the loop bench then ran at all five corners, but the inner-loop deck failed at tt in
hold and ss_cold in track, and the model's hold deck at ff_cold at its DC sweep, also when the
sweep was split to start at 0 V); b, sb and ck in the nodeset as well (the loop deck's fallback
failed once more at ff_cold); g on 100 kohm in place of 500 kohm, with and without the nodeset
(the loop deck in track at ff_cold and ss_hot, or the inner-loop deck at ss_cold in track,
still failed). Each stop is F40's runaway iterate, at node xrx.a. Fix: the receiver of the
release before is back, and V4 is open (F37).

**F42. With the supply-collapse detector in, the loop decks' operating point went astray again.**
The CI run of ec71c33 (stopped by hand once seen) lost the loop bench's operating point in track
at ss_cold: the settled fallback of F36 itself stopped ("timestep too small", node xrx.a), and
its log showed Newton failing at most corners where it had converged before (the model's hold
deck at tt and ss_hot used the fallback six times). Tried, each on the loop or inner-loop deck
(signoff sim, 2026-12-26): the fallback with its sources ramped over 20 us (optran's last
argument) in place of none: track at ss_cold then ran through, hold at ss_hot and the inner-loop
deck in track at ss_cold stopped; each form, no ramp or 20 us, was kept where it ran through
(the first form ran through wherever the second did not, except the inner-loop deck in hold at
ff_cold, where both stopped); the detector's five nodes set as the supply holds them, in the
nodeset (ptap 0.75 vddl, sdet low, pok high): at ss_cold in track the fallback still stopped
without the retry below. Cause: the detector's sense stage and three inverters add a high-gain
path from ptap to the phase logic's forcing inputs, from which Newton, starting at ngspice's
guess, does not find the supply-good state; where the fallback then runs, F40's runaway iterate
can stop it. Fix: where the fallback without a ramp finds no point (no voutp after `op`), the
loop, inner-loop and model hold decks try it again with the 20 us ramp (in track at ss_cold that
ran through: 97.81 deg); and where the inner-loop deck still has no operating point, it runs
once more with the detector's nodes in its nodeset, with which it converged by Newton alone in
hold at ff_cold (111.5 deg). Set always, those nodesets lost track at ff_cold in the loop deck
and hold at ss_hot in the inner-loop deck (the CI run of 870cfb7, stopped by hand), so they are
the inner-loop deck's last resort only. Then the restart bench stopped at tt at 0.706 us, inside
the supply ramp ("timestep too small", node clk; the same CI run of 870cfb7), where the
detector releases the phases. With three decks running into F40's runaway at the detector and
no time left in this release for a fourth CI run, the detector was taken out: the clock
generator, the bootstrap cell's header and the stress benches are as released before (the stress
bench without the power cycle, whose 0.5 us fall reads 1.3947 V at ff_cold without the detector),
the loop decks as F36 first mended them (the settled fallback alone, which ran through at every
corner on that circuit). V3 stayed open then; mended by F44 (a detector with no release inside the ramp) and F43 (the
decks' operating point in three steps).

**F43. The loop decks' hold operating point: which corner's Newton fails moves with every change
of the clock cells, and S4's Cb sat half discharged at ss_hot (mended: benches/holdop.py).** With
the F37 receiver and the F39 detector back in a copy (2026-12-26), the loop and inner-loop decks of
F36's form lost their operating point in hold at ss_cold and in track at ss_hot (the loop deck) and
in track at ss_cold (the inner-loop deck): Newton, gmin and source stepping failed and the 1 ms
fallback stopped ("timestep too small", node xrx.a). Tried on those three decks, op alone: the
fallback with a 2 us source ramp and 20 ns steps (the loop deck's two ran through, the inner-loop
deck stopped); with 5 ns steps to 30 us (x 2.6 mV short of settled). What found all three: a
power-up of the deck's own circuit first (supply and clk ramped over 1 us, run to 15 us at a 2 ns
largest step, as the channel benches start), every node's end voltage given as a nodeset, then
Newton (outputs 0.536556 V in hold at ss_cold against 0.5366 V from the settled fallback). The
power-up at a 5 ns step stopped at ss_cold at 0.93 us, and with x on 100 Mohm at DC (x not settled
in 15 us) Newton from its end failed at tt. Fix: benches/holdop.py runs every loop, inner-loop and
model hold deck in up to three steps (Newton from ngspice's start; Newton from the power-up; the
settled fallback) and keeps the first that finds the point without ngspice's transient fallback;
the loop bench runs through it as a command. The DC paths got one value for the operating point
and another (ngspice's ac=) for the ac and noise runs: x 1 Mohm at DC, 100 Mohm in ac as released;
Cb 10 Mohm at DC, 1 Gohm in ac. On the way this showed why the hold margin was lowest at ss_hot:
through the released 1 Gohm path, gate leakage held S4's Cb at 0.50 V in the operating point in
place of about 1.01 V (its gate at 1.04 V against 1.55 V; vddl 1.032 V), so S4's on-resistance, and
its pole in the feedback path, were those of a half-charged bootstrap, which the channel never
has: Cb is charged again in every track and loses little in a 100 ns hold. With Cb at its level
the hold margin at ss_hot reads 85.08 deg against 74.76 (`signoff sim signoff/abish.toml loop
--corner ss_hot`, 2026-12-26). With the copy's receiver and detector, all ten loop runs and all
ten inner-loop runs (five corners, hold and track) found their point: nine in the first step,
eleven in the second, none in the third; with this release's receiver and detector (F44, F45)
thirteen in the first and seven in the second (signoff sim, 2026-12-26). Then `make model-all`
stopped at ss_cold on the bench's 15 minute limit: where Newton fails, ngspice repeats its gmin
and source stepping for every analysis of the deck, and the model's hold deck (an op, a noise
run, a DC sweep, four ac runs and a transient) spent 10.5 minutes in the first step before
moving on. Fix: each step first runs the operating point alone, and the whole deck only where
that converged.

**F44. The supply-collapse detector, second form (in: cells/abish_clkgen.sp; by a helper).** F39's
detector held the phases off below its trip and released them inside every power-up ramp,
where ngspice's runaway iterate (F40) stopped the restart bench at tt (F42). The second form has
no inverter and no feedback: the tap ptap = 0.75 vddl on an NMOS stack against 333 kohm (sdet),
two NMOS that pull the non-overlap feedback's slow RC nodes f1r and f2r low (each feedback then
reports the other phase on, so p1, p1d and p2 fall through the normal logic), each in series with
an NMOS gated by vslow, vddl through 500 kohm into 2 pF, which lags a power-up ramp so that the
force stays open and nothing is released inside the ramp. Failed on the way (a helper's runs,
signoff sim, 2026-12-26): (1) one stage without the vslow device stopped the restart bench at tt
at 0.7206 us, as fb1/fb2 began to flip at VDD = 0.865 V (F40 at a release inside the ramp); (2)
vslow fed from vdd put 1.1999 V on XMFQ's Vgd at tt (1.32 V at ff): fed from vddl; (3) that form
with the feedback's MIM still at 8.2 um stopped the restart bench at tt at 27.83 us, at the idle
detector's flip (F40); with 8.12 um it ran through at tt, ss_cold and ff_hot; (4) XMFK's drain
added 34 and 41 ps to p1d -> p2 and p2 -> p1 at ss_cold: the feedback MIM trimmed from 8.2 to
8.12 um (7.95 um overshot by 78 and 64 ps). Figures (benches/blocks/powerdown.sp, fall from clk's
fall at 2.6 us, benches/powerdown.toml, signoff sim, 2026-12-26): ff_cold 0.5 us fall 1.3940 ->
1.2879 V (the collapsed state 1.394 -> 1.058 V), tt 1.342 -> 1.175 V, ss_hot 1.2547 -> 1.0583 V;
the 1 us fall and ss_cold, ff_hot unchanged (1.2829 V at ff_hot, where leakage already
discharges Cb). Trip (DC, the stage alone, benches/blocks/pok_trip.sp): the force starts at VDD
= 0.936 V (ss_cold) to 0.646 V (ff_hot); under mismatch (40 seeds at ss_cold) at 1.017 V mean +
3 sigma, over the helper's own 1.0 V design limit (signoff/pending, pok_trip_mismatch) and 63 mV
under the supply's minimum; in operation (restart bench, clock running) sdet peaks at 0.185 V at
ss_cold and the force never moves. Static current 2.8 to 4.4 uA from vdd (sine bench at tt:
idd 0.7501 -> 0.7534 mA). Not covered: a fall within about 1.5 us of a fast power-up (vslow not
yet armed); on a slow (ms) power-up vslow follows the supply and the force holds the phases off
until the trip, like a power-on reset. The first held sample after the supply is back is the
channel's wake-up after a ramp, unchanged by the detector (signoff/pending,
power_cycle_first_sample).

**F45. The clock before the supply: F37's receiver with an NMOS diode, and the power events in the
stress bench (in; by a helper).** F37's receiver (XMPS's gate on g, 500 kohm to vddl, lifted from
the pin while the supply is down) came back with an NMOS diode (gate and drain on a, source g)
in place of the PMOS one: with c268ce3's PMOS diode the loop deck in track at ff_cold and the
inner-loop deck in track at ss_cold lost their operating point again at node xrx.a (F41, with
the release's clock generator; signoff sim, 2026-12-26); with the NMOS diode both converged (a
p+ / n-well junction between a and the weakly held g is the suspected cause; not proven). With
F43's three steps every loop deck finds its point with this receiver and F44's detector. The
receiver alone (benches/blocks/rx_supply.sp, the pin clocked 0..1.32 V while VDD goes 0 -> 1.32
-> 0 V): worst with VDD below 0.6 V 1.1510 V (ss_cold, XMPS's Vds), against 1.3213 V with the gate
on vddl; the pin feeds vddl 1.2 to 4.2 uA while it is high with VDD = 0; VIH/VIL within 0.6 mV;
rising delay 0.62 ns at ss_cold against 0.83 (sampling sensitivity 2.04 against 3.38 ps/mV).
The stress bench's events (benches/stress_drive.sp): clkup = 1 adds a power-down at clk's fall
(5.4 us, 0.5 us fall, the clock on the supply), 5 us off, a power-up and 0.5 us of clock; clkup =
0 has the clock (0..1.32 V) and the inputs from t = 0 with VDD at 0 for 1 us, a 1 us power-down
at clk's fall with the clock still at 1.32 V, 5 us off, a power-up; the stops are clkup = 1's
only. Failed on the way: (1) at a 2 ns largest step the clkup = 0 run stopped at ss_cold at 2.936
us in the ramp with F39's detector (F40): 1 ns, which ran through in all ten runs (1.5 ns saved
7 %); (2) the 1 us fall never reaches F27's state (1.2892 to 1.2895 V without the detector at
ff_cold, in six placements of the fall; cause not traced): the 0.5 us fall of the clkup = 1 run
is the event that tests the detector. The bench shows both faults it guards: without the
detector the clkup = 1 run at ff_cold reads 1.3947 V (xcore.x102), with the release's receiver
the clkup = 0 run 1.3254 V (XMPS). With both in, every corner at or under 1.2899 V (ff_cold,
clkup = 1; `signoff sim signoff/abish.toml stress --corner C`, 2026-12-26).

## SFDR at fast devices, 1.08 V, 125 C

**F46. SFDR at ff, 1.08 V, 125 C fell to 61.1 dB on a mismatch sample: the OTA's gain collapsed
at the swing ends (mended).** The five named corners pair ff with 1.32 V only. At ff, 1.08 V,
125 C the sine bench read 63.43 dB without mismatch and 61.12 to 64.73 dB on 10 mismatch samples
(sample 9 under the 62 dB row; rows sfdr_ff_low_supply and sfdr_ff_low_supply_mismatch,
`signoff sim signoff/abish.toml sine --corner ff_hot --at vdd=1.08 --samples 10`, 2026-12-27);
the spur is the third harmonic. Cause: the beta multiplier's constant-gm current is 18.7 uA
there (10.3 at tt), and every OTA current follows it: 390 uA in each output device against 205
at tt. Each saturation voltage rises with it against the least supply: at the top of the swing
(0.78 V out) XM7 had 0.30 V of Vsd against a Vdsat of 0.38 V, at the bottom (0.28 V) XM5 0.28
against 0.30 V, and in stage 1 the pair 0.30 V against 0.23 V (its gds 43 uS, 12 at tt; stage-1
gain 22 against 66 at tt). The OTA's open-loop gain read 54.0 dB at the centre and 43.5 dB at
+/-0.5 V out (67.4 and 65.8 at tt). Measured on a private open-loop deck (the OTA with the real
bias block, an ideal CM servo, the DC input needed for each output read as the held error
through beta = 0.8 and fitted to a cubic); its third-harmonic estimate, -68.1 dBc there, reads
about 4 dB below the channel's -63.4 dBc, and ranked the attempts, with a second private deck
for the hold loop's phase margin (the OTA and its bias, ideal 2 pF flip-around caps, the loop
broken at the OTA's inputs by double injection):
1. XM7 twice as wide (Vdsat 0.29 V there): gain at the ends 46.8 dB, estimate -74.8 dBc, the
   deck's phase margin unchanged; but gm7 1.4 times larger, and the model's noise at ff_hot
   188.6 against 184.0 uV (`signoff sim ... model --corner ff_hot` on a copy): not taken.
2. XM5 at L = 1 um (and its 1/80 copies): no gain at the ends (-67.8 dBc): g5 falls with XM5's
   Vgs (0.42 to 0.35 V) and the stage-1 loads XM3A/XM4A (Vdsat 0.38 V there) leave saturation
   instead (their gds 24 to 60 uS).
3. The output stage's current alone at two thirds (sense pair 1.5 um fingers): -72.9 dBc, but
   gm5 falls against an unchanged gm1, and the deck's phase margin by 7 to 10 deg: not taken.
4. Every OTA current at 0.8 (XMB0 5 fingers) with Rz 1.2 kohm: 70.7 dB in the channel without
   mismatch (signoff sim on a copy), the deck's margin 0.4 to 1.1 deg above the released OTA's.
5. Every OTA current at two thirds (XMB0 6 fingers, 12 um): -78.7 dBc, the gain at the ends
   52.0 dB (57.9 at the centre), stage-1 gain 30; Rz raised from 1.0 to 1.4 kohm, since the
   zero 1/(Cc (Rz - 1/gm5)) follows gm5 (1.0 kohm left the deck's margin 3.8 to 4.8 deg under
   the released OTA's at the five corners, 1.4 kohm 1.3 to 2.4 deg over it). The CMFB keeper's
   bias, a copy of XMB0 (XKB), falls with the rest, to 0.11 uA at tt (1/96 of ibias).
Adopted: 5 (cells/abish_ota.sp). The CI run of f7258b4 reads at ff, 1.08 V, 125 C 75.36 dB
without mismatch and 74.30 to 76.13 dB on the same 10 samples; against the CI run of e60160f,
SFDR 85.83 dB at ss_hot (76.12) and 99.63 dB at tt (97.96), the model's noise 182.3 uV at ff_hot
(184.0) and 155.3 uV at ss_hot (156.0), settling 0.0015 to 0.0057 mV over the corners (at most
0.006), supply current at tt 0.546 mA (0.753). The output stage carries 136 uA a side at tt,
under the 175 uA of the plan's budget (Architecture, "Budgets"; design review DR4), slews 30 V/us
at ss_hot in the model, and the hold loop's unity gain there is 22.3 MHz, under the plan's 25 MHz;
the settling row that these budgets served is met by two orders. Moved the wrong way by the
change: the loop decks' hold operating point at ff_hot now sits 60 mV above the transient hold
(39 mV before; signoff/pending, loop_op_ff_hot): the transient hold moved 9 mV towards vocm, the
op 13 mV away. An op of the CI run's loop deck with the currents into cmfb printed shows what
its 10 Mohm DC path carries: 8.7 nA (7.4 before), the CMFB keeper's leakage with its tail off
(XKN2 sinks 18 nA, XKL2 sources 8 nA) less XM7's gate currents (0.7 nA a side; 1.1 before, with
cmfb 84 mV lower). A variant with XM7 narrowed to W/L 40, to keep cmfb's level, read 51 mV of gap
(op 0.7279, transient 0.6767 V) and an estimate of -74.7 dBc at ff, 1.08 V, 125 C: not taken.
Seen on the way: the restart bench, at its 5 ns largest step, then stopped at ff_hot at the idle
detector's flip (27.12 us, "timestep too small" at node clk: F40's stop); with XKB widened to
keep the keeper's 0.16 uA it ran through at ff_hot and stopped at tt (27.84 us) instead. At 2 ns
it ran through at tt with the wider XKB (0.0027 mV) and at all three corners with XKB as it is
(tt 0.0032, ss_cold 0.0046, ff_hot 0.055 mV). The restart bench now runs at 2 ns.

## The hold loop's phase margin

**F47. The hold loop's phase margin was 52.9 to 61.6 deg, not the 81 to 91 deg the loop benches
printed: Tian's current ratio had its sign reversed (mended: benches, then the OTA).** The loop
benches (benches/loop.sp, CM and DM; benches/inner_loops.py, both inner loops;
benches/model/hold.sp) computed Ti = -(1 - i(V))/i(V). Of the current injected into the OTA side
of the break, i(V) flows on to the channel side and 1 - i(V) into the OTA, so Ti = (1 - i(V))/i(V).
The error is small where the OTA's output impedance is far below the load's; near the hold
loop's unity gain it is not, and the margin read about 30 deg high. No case ran the formula on
a loop of known margin. Now tests/test_loop_formula.py reads each bench's three lines and runs
them on a two-pole loop (1 kohm into 1 pF) whose margin, 61.34 deg, is known in closed form; the
lines as they were read 101.44 deg there. With the sign right the loop bench read 57.7 deg at tt,
61.6 at ss_cold, 58.5 at ss_hot, 55.7 at ff_cold and 52.9 at ff_hot, and 53.8 to 60.6 deg at the
crossings of docs/crossings.md (unity gain 28 to 42 MHz); the CM loop 99.9 deg and more, the
inner loops 76.6 deg and more (signoff sim, 2026-12-27). The unity gains that the model and
docs/model.md printed (22 to 33 MHz) came from the same reversed ratio.
Cause of the low margin: the OTA's second pole, gm5 Cc/(C1 C2 + Cc (C1 + C2)), about 36 MHz at
ff_hot against a unity gain of 42 MHz there; the g5 node's C1 was mostly XM5's gate (1.16 pF at
ff_hot, W 80 um at L = 2 um), and the pole Rz*C1 lay near 90 MHz. Attempts, each the loop bench
at the five corners and at the five crossings (`signoff sim` on copies, 2026-12-27; worst of ten):
1. Rz 1.6 kohm (was 1.4): 54.7 deg at ff_hot.
2. XM5 at L = 1.5 um, W 60 um, its 1/80 copies likewise: 62.1 deg at ff_hot; with Rz 1.6 kohm
   64.8, with 1.8 kohm 66.5, with 2.0 kohm 66.8.
3. XM5 at L = 1.2 um, W 48 um (Cg5 0.41 pF at ff_hot): 66.3 deg with Rz 1.4 kohm, 69.8 with
   1.6 kohm, 72.8 with 1.8 kohm. The model's noise at ff_hot 173.8 uV with 1.6 kohm, 176.3 with
   1.8 kohm, 179.6 for L = 1.5 um with 1.8 kohm (182.3 before).
Adopted: 3 with Rz 1.6 kohm (cells/abish_ota.sp). The OTA's open-loop gain at ff, 1.08 V, 125 C
moved from 57.9 to 57.2 dB at the centre and from 52.0 to 51.5 dB at +/-0.5 V out (the private
open-loop deck of F46). On a copy with the change (signoff sim, 2026-12-27): the model's noise
149.1 uV at ss_hot (155.3 before), 173.8 uV at ff_hot (182.3); SFDR 75.26 dB at ff, 1.08 V,
125 C without mismatch (75.36), 85.71 dB at ss_hot (85.83), 101.73 dB at tt (99.63); the OTA
block bench's voltage-injection margin at ff, 1.08 V, 125 C 67.4 deg (56.1, a miss against the
plan's 60, in docs/crossings.md). The planted fault tests/faults/ota_cc_cut.patch (Cc at half)
on it: 172.0 uV at ss_hot (187.7 before, the listed miss abish:faults:ota_cc_cut, 8 % lower)
and 201.3 uV at ff_hot (223.7 before; the fault ota_cc_cut_fast still fails the noise_fast row).
The CI run of 8c2ead4 reads the same: stability 70.25 deg at ff_cold to 73.75 at ss_cold, every
other row met, the mismatch samples at ff, 1.08 V, 125 C 73.92 to 76.04 dB (74.30 to 76.13); its
first run, on 835c5ed, failed only because signoff took swing_function_high_clock's 0.1278 mV
(0.1868 before) for a figure without its prefix (the timing_swing bench now lists it as printed).
