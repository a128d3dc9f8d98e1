* abish_bootstrap: bootstrapped NMOS sampling switch with reliability devices.
* The main switch XM11 (in <-> out) gets a gate-source drive of k*vddl, k = Cb/(Cb+Cpar), held
* constant over the signal: Cb is charged to vddl while the switch is off and is then placed
* between the input (bottom plate, XM9) and the switch gate (top plate, XM8).
* Ports, in order:
*   in    signal side (input source or OTA output); the bottom plate of Cb follows this pin
*   out   sampling-capacitor side
*   ck    clock, high = switch on (0..vddl)
*   ckb   inverse of ck (0..vddl); kept for the interface, not used inside: the bottom-plate
*         switch is driven by NAND(ck, delayed ck) so that it is held on at turn-on
*   vddl  local clock rail, about VDD - 40 mV; Cb charges to it
*   vdd   supply, n-well bias of the clock-logic PMOS
*   vss   ground, p-substrate
* Budget it was sized to: Ron <= 100 ohm at ss_hot over vin 0.3..0.8 V, Ron spread <= 25 ohm;
* k*vddl <= 1.25 V at VDD = 1.32 V; no |Vgs|, |Vgd|, |Vds| above 1.30 V on any device at
* 1.32 V over vin 0.29..0.91 V in every phase, including the edges. As simulated: the block
* bench (benches/blocks/switch_stress.sp, ideal 50 ohm clock) reads up to 1.307 to 1.312 V,
* XM4's Vgd as the bottom plate dips about 40 mV below ground when g is released, within the
* 1.32 V limit but over this budget; in the channel the core's devices stay at 1.2915 V (ff_cold).
* Power-down (design review V3, docs/failures.md F27): with no supply nothing in this cell turns
* the switch off or discharges Cb, so a switch left on when the logic dies keeps g at vin + Vcb
* against vddl = 0 (1.394 V at ff_cold, supply 1.32 -> 0 V in 0.5 us with the inputs at +FS,
* benches/blocks/powerdown.sp). The cell relies on abish_clkgen's supply-collapse detector, which
* holds every phase low while the supply falls through its trip: the switch is then turned off
* while the logic still works and stays off.
* Turn-off order (the reliability point): XM4 grounds the bottom plate at once, while the
* gate pull-down (XM7/XM10) waits for pd = NOR(ck, delayed ck). The top plate thus falls from
* vin + k*vddl to about k*vddl before g is released, and XM3 (top-plate charging PMOS, gate on g)
* never sees vin + vddl across its gate. Turn-on is not delayed: pd falls with ck at once, so
* the pull-down never fights XM8.

.subckt abish_bootstrap in out ck ckb vddl vdd vss

* --- main switch and input follower of the bottom plate
* XM11: W set by Ron <= 100 ohm at ss_hot with Vgs = k*vddl (about 0.95 V) and 0.8 V of source
* bulk bias (63 ohm simulated, margin for layout); minimum L for the lowest Ron per gate charge.
XM11 out g in vss sg13_lv_nmos w=24u l=0.13u ng=6
* XM9: ties Cb's bottom plate to the input when on. It only has to lift the bottom plate (and
* g through Cb) from ground to vin at turn-on: at 0.5 um the bottom plate is within 4 mV of vin
* 3 ns after ck rises (ss_cold, vin 0.91 V; 0.3 um lags by 48 mV). No wider: at turn-off it stays
* fully on (Vgs = Vcb) until g is released, so with XM4 it pulls the input toward ground. At 4 um
* the input behind 500 ohm dipped by 230..460 mV and drew 0.54..0.73 pC per sample; at 0.5 um
* 43..103 mV and 0.10..0.11 pC (timing bench, ss_cold, ff_cold, ff_hot).
XM9  bot g in vss sg13_lv_nmos w=0.5u l=0.13u
* XM4: grounds the bottom plate in the off phase. Gate m4g = NAND(ck, ckd): on one gate delay
* after ck falls (before g is released), but held on at turn-on until ckd rises, so the bottom
* plate stays grounded while Cb first charges g (else it is pulled below ground, floating).
* Wide enough to win against XM9 within the pull-down delay.
XM4  bot m4g vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* --- bootstrap capacitor: 30 um x 30 um MIM, about 1.35 pF; >= 8x the g-node load (XM11, XM9,
* XM8/XM7 drains, XM3/XM5/XM13 gates, top-node n-well). Top plate (PLUS) on the floating node.
XCB  top bot cap_cmim w=30u l=30u

* --- top-plate devices, n-well on top
* XM3: charges top to vddl while g = 0; gate on g so it is off whenever g sits at top.
XM3  top g vddl top sg13_lv_pmos w=4u l=0.13u ng=2
* XM8: connects top to the switch gate in the on phase; W sets the g rise time.
XM8  g n8g top top sg13_lv_pmos w=6u l=0.13u ng=2
* XM5: holds XM8 off (n8g = top) while g is low; gate on g, so off in the on phase.
XM5  n8g g top top sg13_lv_pmos w=2u l=0.13u
* XM12: starts the turn-on, pulls n8g to the bottom plate (not to ground) on ck.
XM12 n8g ck bot vss sg13_lv_nmos w=1u l=0.13u
* XM13: keeps n8g on the bottom plate while g is high, so |Vgs(XM8)| = Vcb <= vddl.
XM13 n8g g bot vss sg13_lv_nmos w=0.3u l=0.13u

* --- gate pull-down: XM7 (gate on vddl) in series with XM10 shares the drop from g to ground.
* XM14 lifts n7 to vddl in the on phase, so |Vds(XM7)| = g - vddl stays below vin.
XM7  g vddl n7 vss sg13_lv_nmos w=8u l=0.13u ng=2
XM10 n7 pd vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XM14 n7 pd vddl vdd sg13_lv_pmos w=1u l=0.13u
* XMC3: about 30 fF on n7, absorbs the kick of the pd edge through XM10/XM14 overlap.
XMC3 vss n7 vss vss sg13_lv_nmos w=3u l=1u

* --- pull-down enable pd = NOR(ck, ckd); ckd = ck delayed by a starved inverter into MOS load
* capacitors (XMC1/XMC2, about 25 fF) and a restoring inverter. The delay is the time the bottom
* plate gets to reach ground before g is released: 0.25 ns (ff) to 0.65 ns (ss_cold) between the
* bottom plate below 0.1 V and g leaving the top plate. Short-L drivers with
* a heavy load keep the Miller kick of the 0.5 ns clock edges off the internal nodes.
XMD1N ckn ck vss vss sg13_lv_nmos w=0.3u l=0.13u
XMD1P ckn ck vddl vdd sg13_lv_pmos w=0.5u l=0.13u
XMC1 vss ckn vss vss sg13_lv_nmos w=1.2u l=1u
XMC2 vddl ckn vddl vddl sg13_lv_pmos w=1.2u l=1u
XMD2N ckd ckn vss vss sg13_lv_nmos w=1u l=0.13u
XMD2P ckd ckn vddl vdd sg13_lv_pmos w=2u l=0.13u
* XMC4: about 10 fF on ckd against the Miller kick of its own edge and of pd.
XMC4 vss ckd vss vss sg13_lv_nmos w=1u l=1u
XMN1 pd ck vss vss sg13_lv_nmos w=0.5u l=0.13u
XMN2 pd ckd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP1 pdm ck vddl vdd sg13_lv_pmos w=0.6u l=0.13u
XMP2 pd ckd pdm vdd sg13_lv_pmos w=0.6u l=0.13u

* --- m4g = NAND(ck, ckd)
* (ck device at the ground end: the stack node is never left floating after ck falls)
XMN3 m4g ckd m4m vss sg13_lv_nmos w=2u l=0.13u
XMN4 m4m ck vss vss sg13_lv_nmos w=2u l=0.13u
XMP3 m4g ck vddl vdd sg13_lv_pmos w=1u l=0.13u
XMP4 m4g ckd vddl vdd sg13_lv_pmos w=0.5u l=0.13u
* XMC5: about 40 fF on m4g; with XMP3 it sets a 0.4 ns (ff) to 0.7 ns (ss_cold) rise, so the
* bottom plate falls at a controlled slope (g must follow it through XM8: with 10 fF here and
* the narrow XM9 no longer loading the fall, |Vgd| of XM9 reached 1.33 V at ff_cold_wcs) and
* clock edges do not kick m4g.
XMC5 vss m4g vss vss sg13_lv_nmos w=4u l=1u

.ends abish_bootstrap
