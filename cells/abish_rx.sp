* abish_rx: pin receiver onto the local rail vddl, no static current, no device over vddl.
* ck follows pin (in phase), swinging 0..vddl; vddl is abish_clkgen's local rail, about 4.3 %
* below VDD. The pin may swing 0..1.32 V at any VDD in 1.08..1.32 V (a clock from 1.08 V logic
* at VDD = 1.32 V, or from 1.32 V logic at VDD = 1.08 V).
* Path: pin -> 8 kohm rppd -> a (18 fF MIM: a 0.6 to 0.8 ns edge, so no fast step reaches the
* high-impedance node b, docs/failures.md F5) -> NMOS pass device gated by g (= vddl while the
* supply is up) -> b -> Schmitt inverter on vddl -> sb -> inverter -> ck. A weak PMOS keeper
* (gate sb) restores b to vddl once the Schmitt has switched, so with the pin high nothing but
* the pass device's subthreshold leakage conducts, and with the pin low nothing at all: the pin
* draws only the charge of each edge (75 to 100 fC at 1.32 V), the supply nothing static.
* Leakage only, held high or low: under 2 nA from the pin and from vddl at tt and ss_cold (0.2
* pA from a 1.32 V pin at VDD = 1.08 V, ss_cold), up to 0.2 uA from vddl at ff_hot (the
* low-threshold L = 0.5 um Schmitt NMOS off); with the pin at 1.08 V below vddl = 1.26 V
* (ff_hot) the pass device, at Vgs = 0.18 V, passes 0.13 uA from the keeper into the pin.
* Device voltage: a sits at the pin's level, but only the pass device's drain and XMGD's gate
* and drain touch it (and the MIM). Supply up: the pass device holds at most vddl (its gate g)
* against b = 0 or a = 0, XMGD at most vddl (g) against a = 0; every other device is on vddl.
* Supply down (a clock or a static level on the pin before VDD, design-review V4): XMGD lifts g
* to 0.49 (ff_hot) to 0.67 V (ss_cold) below the pin, so the pass device's gate and drain share
* the pin's level and b follows to g - Vt (0.36 to 0.54 V with the pin at 1.32 V); the pin then
* feeds vddl through XRG and, from b, through the keeper and its drain junction, while the pin
* is at 1.32 V and VDD = 0 (nothing while the pin is low): 1.23 (ss_cold), 2.01 (tt), 1.91
* (ss_hot), 2.56 (ff_cold), 4.22 uA (ff_hot) (benches/blocks/rx_supply.sp, `signoff sim
* benches/rx.toml rx_supply --corner C`, schematic, 2026-12-26; in the channel vddl's 22.8 kohm
* load and 1 kohm to VDD take it, lifting vddl by a few mV).
* Device voltage over the supply's whole range, this cell alone (same runs: the pin clocked
* 0..1.32 V, 0.5 ns edges, while VDD is 0 for 3 us, then 0 -> 1.32 V -> 0 over 20 us, ideal
* vddl = 0.957 VDD): worst with VDD below 0.6 V 1.1510 V (ss_cold, XMPS's Vds), 1.0564 (tt),
* 1.0462 (ss_hot), 1.0463 (ff_cold), 0.9516 V (ff_hot); worst anywhere 1.2759 (ff_cold) to
* 1.2832 V (ff_hot), with the supply up (the output inverter and keeper at VDD = 1.32 V). With
* the gate on vddl the same bench read 1.3208 to 1.3213 V on XMPS with VDD = 0, and 1.3521 V at
* ss_cold as VDD reached 0 with the pin high. Whole channel (the stress bench's clkup = 0 run,
* benches/stress_drive.sp: the clock 0..1.32 V and the inputs from t = 0, VDD at 0 for 1 us,
* ramp, a power-down in 1 us with the clock still swinging 1.32 V, 5 us off, ramp; with
* abish_clkgen's supply-collapse detector of commit 383a793), this cell's worst with VDD at or
* near 0 (before the supply, the fall's end, the 5 us off, the ramp's start): 1.1512 (ss_cold),
* 1.0535 (tt), 1.0420 (ss_hot), 1.0452 (ff_cold), 0.9485 V (ff_hot), XMPS's Vds; the channel's
* worst over the run 1.1915 (ss_cold, abish_clkgen's XMXN1 in the ramp), 1.1779 (tt), 1.0621
* (ss_hot), 1.2896 (ff_cold), 1.2850 V (ff_hot), as in normal operation (`signoff sim
* signoff/abish.toml stress --corner C --at clkup=0`, schematic, 2026-12-26).
* Budget: every |Vgs|, |Vgd|, |Vds| <= 1.30 V.
* Levels: the pass device is L = 1 um, whose threshold in this kit is about 0.2 V below the
* 0.13 um device's (docs/failures.md F4): with the pin high it lifts b to vddl - Vt(body), about
* 0.58 V at ss_cold (vddl = 1.03 V), 0.2 V above the Schmitt's upper threshold there; the
* Schmitt's input NMOS is L = 0.5 um for the same reason.
* VIH / VIL: the pin's level at which ck crosses vddl/2 on a slow ramp up / down (0..1.32 V in
* 2 us, VDD at the corner, ideal vddl = 0.957 VDD; benches/blocks/rx.sp, `signoff sim
* benches/rx.toml rx_block --corner C`, schematic, 2026-12-26; unchanged by the gate on g to
* within 0.6 mV):
*   corner    VDD    VIH     VIL     rise    fall (ns)
*   tt        1.20   0.380   0.278   0.46    1.50
*   ss_cold   1.08   0.379   0.247   0.62    1.96
*   ss_hot    1.08   0.332   0.259   0.64    1.97
*   ff_cold   1.32   0.409   0.279   0.35    1.23
*   ff_hot    1.32   0.385   0.297   0.40    1.40   (the same with the pin swinging 1.08 V)
* so any clock swinging from below 0.2 V to above 0.45 V is received at every corner; the
* thresholds sit low (an NMOS pass device can only pass a low level cleanly), 0.1 V of
* hysteresis. Delay (rise, fall): pin's mid-crossing to ck's (0.5 ns edges, 1.32 V swing, same
* runs); the fall is slower (the keeper is fought first). With the gate on vddl the same bench
* read rising 0.53 (tt), 0.83 (ss_cold), 0.76 (ss_hot), 0.40 (ff_cold), 0.46 ns (ff_hot): g's kick
* through the pass device's gate capacitance lifts b's clip while the pin rises. The kick also
* lifts b up to 29 mV over vddl at ff_hot (1.292 V on XMS3's gate, block bench; 11 mV before).
* Sampling instant in the channel (`signoff sim signoff/abish.toml timing --corner C`, schematic,
* with abish_clkgen's supply-collapse detector of commit 383a793, 2026-12-26): clk -> p1 1.27 ns
* and 2.03 ps/mV at ss_cold (3.38 ps/mV with the gate on vddl, the release's CI run), 0.69 ns and
* 0.33 ps/mV at ff_cold (0.36); timing_swing: 2.12 ps/mV at ss_cold with vclk = 1.32 (3.47),
* 0.25 ps/mV at ff_hot with vclk = 1.08 (0.24), function 0.22 and 0.73 mV (unchanged).
* Sized for: the 5 MHz clk with 0.5 ns edges through 50 ohm (the fixture's source), driving
* abish_clkgen's first gate (NAND of ck and the idle detector) and its idle timer's inverter.
* The coming input mux's static pins (rst_n, channel select, scan) will reuse this cell or a
* variant of it (architecture, "Logic: abish_seq"), so it makes no assumption of a running clock.
* Ports: pin ck vddl vdd vss (vdd only names the supply domain; nothing connects to it)
.subckt abish_rx pin ck vddl vdd vss
* input RC: 8 kohm (1u x 30.8u, the former divider's unit) into 18 fF of MIM on a (3.5 um
* square) plus the pass device's drain and the resistor's own capacitance: tau about 0.3 ns at
* tt, a 10-90 % edge of 0.6 to 0.8 ns
XRIN pin a vss rppd w=1u l=30.8u b=0
XCA a vss cap_cmim w=3.5u l=3.5u
* pass device: gate on g, which sits at vddl while the supply is up (XRG), so b never exceeds
* vddl - Vt while the pin is above it
XMPS b g a vss sg13_lv_nmos w=2u l=1u ng=1
* g, the pass device's gate (design-review V4: with its gate on vddl, a clock on the pin before
* the supply put the pin's full level across it, 1.3212 V at ff_cold). XRG ties g to vddl (no
* current while the supply is up: XMGD is off, its gate and drain a at most 0.29 V above its
* source g at 1.32 V on the pin and VDD = 1.08 V, with g's 1 V of body bias; 0.2 pA from the
* pin at ss_cold). With vddl below the pin by more than an NMOS threshold, XMGD (diode: gate
* and drain on a, source g, body on vss) lifts g to a - Vt, so the pass device's gate and drain
* share the pin's level (a - g 0.49 to 0.67 V) and b follows to g - Vt: XMPS then holds a - b,
* at most 1.151 V (ss_cold, while g charges on the first edge). The current this path draws
* from the pin into vddl with VDD = 0 and the pin high: g / XRG plus XMPS's current through the
* keeper into vddl, 1.2 to 4.2 uA (header).
* An NMOS diode, not a PMOS one: with c268ce3's PMOS diode (source a, n-well on g: a p+ / n-well
* junction between a and the weakly held g) ngspice's operating point ran away at node xrx.a in
* the loop deck in track at ff_cold and the inner-loop deck in track at ss_cold (docs/failures.md
* F41, again with the release's clock generator, signoff sim, 2026-12-26); with the NMOS diode
* both converge (the loop deck at ff_cold by Newton alone), and the loop and inner-loop decks at
* tt and ss_cold, with the release's figures. L = 0.13 um: the kit's highest
* NMOS threshold, so the least leakage from the pin while the supply is up and the least
* current into vddl while it is down (1.2 to 4.2 uA, against 1.5 to 5.1 uA with L = 0.5 um).
* 500 kohm (1923 squares of 0.5 um): 10 ns with g's 20 fF, so g is back at vddl within 100 ns of
* a pin edge, whose kick through XMPS's gate capacitance moves g from 0.30 V above to 0.20 V
* below vddl (ss_cold) and from 0.53 V above to 0.32 V below (ff_hot) for a few ns (channel,
* the stress bench's clkup = 0 run after the ramp, a 1.32 V clock); the rising kick speeds the
* rising edge (b's clip sits higher while the pin rises) and lifts b up to 0.13 V over the
* sagging vddl at ff_hot, within the budget (largest of this cell 1.2794 V there)
XMGD a a g vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XRG g vddl vss rppd w=0.5u l=961.5u b=0
* keeper: 0.3u x 2u, weak against the pass device when the pin falls (b is pulled down through
* the pass device with its gate at vddl), strong enough to lift b from the clip level to vddl
XMKP b sb vddl vddl sg13_lv_pmos w=0.3u l=1u ng=1
* Schmitt inverter b -> sb, hysteresis on the falling side only: XMS6 pulls the PMOS stack's
* mid-node to vss while sb is low, so b must fall further before sb rises again. No feedback on
* the NMOS side, which would lift the upper threshold towards the pass device's clip (a trial
* with the classic six-device form tripped at 0.54 V on b at ss_cold, against a clip of about
* 0.58 V: b crawled there for 2 ns). With the keeper's feedback the pin thresholds are those in
* the header.
* XMS3: a single L = 0.5 um NMOS (threshold about 0.37 V at ss_cold) against a weak 0.13 um PMOS
* stack sets the low upper threshold; the pass device's clip stays 0.2 V above it. 3u / 0.8u:
* with 1.5u / 0.4u the receiver's rising delay moved by 2.1 ps per mV of VDD at ss_cold, now 1.75
XMS1 sp b vddl vddl sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS2 sb b sp vddl sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS3 sb b vss vss sg13_lv_nmos w=3u l=0.5u ng=1
XMS6 sp sb vss vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
* output inverter: drives ck (abish_clkgen's NAND and timer inverter, about 15 fF with wire);
* both edges fast, and ck held low by a low-impedance NMOS (a slowed fall, tried against the kick
* of ckb onto x in abish_clkgen, left ck weakly held low: sb's fast fall then kicked ck 24 to
* 37 mV below ground, 1.303 V across XMOP at ff_cold; abish_clkgen's XMCX holds x instead)
XMON ck sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOP ck sb vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
.ends abish_rx
