* abish_rx: pin receiver onto the local rail vddl, no static current, no device over vddl.
* ck follows pin (in phase), swinging 0..vddl; vddl is abish_clkgen's local rail, about 4.3 %
* below VDD. The pin may swing 0..1.32 V at any VDD in 1.08..1.32 V (a clock from 1.08 V logic
* at VDD = 1.32 V, or from 1.32 V logic at VDD = 1.08 V).
* Path: pin -> 8 kohm rppd -> a (40 fF MIM: a 0.6 to 0.8 ns edge, so no fast step reaches the
* high-impedance node b, docs/failures.md F5) -> NMOS pass device gated by vddl -> b -> Schmitt
* inverter on vddl -> sb -> inverter -> ck. A weak PMOS keeper (gate sb) restores b to vddl once
* the Schmitt has switched, so with the pin high nothing but the pass device's subthreshold
* leakage conducts, and with the pin low nothing at all: the pin draws only the charge of each
* edge (about 60 fC at 1.32 V), the supply nothing static.
* Device voltage: a sits at the pin's level, but only the pass device's drain and the MIM touch
* it; the pass device holds at most vddl (its gate) against b = 0 or a = 0; every other device
* is on vddl. Budget: every |Vgs|, |Vgd|, |Vds| <= 1.30 V.
* Levels: the pass device is L = 1 um, whose threshold in this kit is about 0.2 V below the
* 0.13 um device's (docs/failures.md F4): with the pin high it lifts b to vddl - Vt(body), about
* 0.64 V at ss_cold (vddl = 1.03 V), well above the Schmitt's upper threshold there; the
* Schmitt's input NMOS are L = 0.5 um for the same reason.
* VIH / VIL (DC sweep of the pin up and down, benches/blocks/rx.sp): see the table below.
* Sized for: the 5 MHz clk with 0.5 ns edges through 50 ohm (the fixture's source), driving
* abish_clkgen's first gate (NAND of ck and the idle detector) and its idle timer's inverter.
* The coming input mux's static pins (rst_n, channel select, scan) will reuse this cell or a
* variant of it (architecture, "Logic: abish_seq"), so it makes no assumption of a running clock.
* Ports: pin ck vddl vdd vss (vdd only names the supply domain; nothing connects to it)
.subckt abish_rx pin ck vddl vdd vss
* input RC: 8 kohm (1u x 30.8u, the former divider's unit) into 40 fF of MIM on a (5.2 um
* square) plus the pass device's drain: tau about 0.35 ns, a 10-90 % edge of about 0.75 ns
XRIN pin a vss rppd w=1u l=30.8u b=0
XCA a vss cap_cmim w=4u l=4u
* pass device: gate on vddl, so b never exceeds vddl - Vt while the pin is above it
XMPS b vddl a vss sg13_lv_nmos w=2u l=1u ng=1
* keeper: 0.3u x 2u, weak against the pass device when the pin falls (b is pulled down through
* the pass device with its gate at vddl), strong enough to lift b from the clip level to vddl
XMKP b sb vddl vddl sg13_lv_pmos w=0.3u l=1u ng=1
* Schmitt inverter b -> sb, hysteresis on the falling side only: XMS6 pulls the PMOS stack's
* mid-node to vss while sb is low, so b must fall further before sb rises again. No feedback on
* the NMOS side, which would lift the upper threshold towards the pass device's clip (a trial
* with the classic six-device form tripped at 0.54 V on b at ss_cold, against a clip of about
* 0.58 V: b crawled there for 2 ns). Upper threshold on b 0.37 V (ss_cold) to 0.45 V (ff_hot),
* lower 0.28 to 0.39 V (DC sweep of this stage alone).
* XMS3: a single L = 1 um NMOS (threshold about 0.33 V at ss_cold) against a weak 0.13 um PMOS
* stack sets the low upper threshold; the pass device's clip stays 0.2 V above it
XMS1 sp b vddl vddl sg13_lv_pmos w=0.4u l=0.13u ng=1
XMS2 sb b sp vddl sg13_lv_pmos w=0.4u l=0.13u ng=1
XMS3 sb b vss vss sg13_lv_nmos w=1.5u l=0.5u ng=1
XMS6 sp sb vss vddl sg13_lv_pmos w=0.3u l=0.13u ng=1
* output inverter: drives ck (abish_clkgen's NAND and timer inverter, about 15 fF with wire)
XMON ck sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMOP ck sb vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
.ends abish_rx
