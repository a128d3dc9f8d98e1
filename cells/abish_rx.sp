* abish_rx: pin receiver onto the local rail vddl, no static current, no device over vddl.
* ck follows pin (in phase), swinging 0..vddl; vddl is abish_clkgen's local rail, about 4.3 %
* below VDD. The pin may swing 0..1.32 V at any VDD in 1.08..1.32 V (a clock from 1.08 V logic
* at VDD = 1.32 V, or from 1.32 V logic at VDD = 1.08 V).
* Path: pin -> 8 kohm rppd -> a (18 fF MIM: a 0.6 to 0.8 ns edge, so no fast step reaches the
* high-impedance node b, docs/failures.md F5) -> NMOS pass device gated by vddl -> b -> Schmitt
* inverter on vddl -> sb -> inverter -> ck. A weak PMOS keeper (gate sb) restores b to vddl once
* the Schmitt has switched, so with the pin high nothing but the pass device's subthreshold
* leakage conducts, and with the pin low nothing at all: the pin draws only the charge of each
* edge (85 to 100 fC at 1.32 V), the supply nothing static. Leakage only, held high or low:
* under 2 nA from the pin and from vddl at tt and ss_cold, up to 0.2 uA from vddl at ff_hot
* (the low-threshold L = 0.5 um Schmitt NMOS off); with the pin at 1.08 V below vddl = 1.26 V
* (ff_hot) the pass device, at Vgs = 0.18 V, passes 0.13 uA from the keeper into the pin.
* Device voltage: a sits at the pin's level, but only the pass device's drain and the MIM touch
* it; the pass device holds at most vddl (its gate) against b = 0 or a = 0; every other device
* is on vddl. Budget: every |Vgs|, |Vgd|, |Vds| <= 1.30 V.
* Levels: the pass device is L = 1 um, whose threshold in this kit is about 0.2 V below the
* 0.13 um device's (docs/failures.md F4): with the pin high it lifts b to vddl - Vt(body), about
* 0.58 V at ss_cold (vddl = 1.03 V), 0.2 V above the Schmitt's upper threshold there; the
* Schmitt's input NMOS is L = 0.5 um for the same reason.
* VIH / VIL: the pin's level at which ck crosses vddl/2 on a slow ramp up / down (0..1.32 V in
* 2 us, VDD at the corner, ideal vddl = 0.957 VDD; benches/blocks/rx.sp):
*   corner    VDD    VIH     VIL
*   tt        1.20   0.380   0.278
*   ss_cold   1.08   0.380   0.247
*   ss_hot    1.08   0.333   0.258
*   ff_cold   1.32   0.409   0.279
*   ff_hot    1.32   0.385   0.297   (the same with the pin swinging 1.08 V)
* so any clock swinging from below 0.2 V to above 0.45 V is received at every corner; the
* thresholds sit low (an NMOS pass device can only pass a low level cleanly), 0.1 V of
* hysteresis. Delay, pin's mid-crossing to ck's (0.5 ns edges, 1.32 V swing, block bench): rising
* 0.40 (ff_cold) to 0.75 ns (ss_cold), falling 1.25 to 1.99 ns (the keeper is fought first).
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
* pass device: gate on vddl, so b never exceeds vddl - Vt while the pin is above it
XMPS b vddl a vss sg13_lv_nmos w=2u l=1u ng=1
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
