* abish_core: fully differential bottom-plate sampling core of the track-and-hold.
* Track (p1, p1d high): vinp -> ap through a bootstrapped switch, Cs between ap and xp, xp held at
* vcmi by S3; S5 shorts the OTA outputs. p1 falls first (S3 opens: sampling instant, charge on x
* fixed and signal independent), then p1d opens the input switches. Hold (p2 high): S4 (second
* bootstrapped switch, `in` on the OTA output) closes the loop voutp -> ap, xp drives the OTA.
* Ports, in order:
*   vinp vinn    differential input (through 500 ohm per side outside)
*   xp xn        top plates of Cs, to the OTA inputs (xp -> inn, xn -> inp)
*   voutp voutn  OTA outputs
*   vcmi         input common-mode level for x in track (VDD/4)
*   p1 p1b       track phase (S3, S5), 0..vddl
*   p1d p1db     delayed track phase (input switches)
*   p2 p2b       hold phase (S4)
*   vddl vdd vss local clock rail, supply, ground
* Budget it was sized to: (500 ohm + Ron + R_S3) x Cs <= 2 ns with Cs = 2 pF per side;
* S3 Ron <= 500 ohm at vcmi = 0.27 V, ss_cold (the plan's budget; S3 is sized for 300 ohm, below);
* S5 Ron <= 2 kohm at ss_cold over 0.29..0.79 V;
* S4 Ron <= 200 ohm at ss_cold.
* Cs orientation: the MIM top plate (PLUS) faces x, the bottom plate (MINUS) faces a. The bottom
* plate lies over the lower metal and substrate and carries the larger parasitic; on a (driven
* by the input switch or by S4) it costs nothing, while every fF on x divides the feedback
* factor beta = Cs / (Cs + Cx + Cin,ota) in hold.

.subckt abish_core vinp vinn xp xn voutp voutn vcmi p1 p1b p1d p1db p2 p2b vddl vdd vss

* --- input switches (on p1d), `in` on the input side
XSIP vinp ap p1d p1db vddl vdd vss abish_bootstrap
XSIN vinn an p1d p1db vddl vdd vss abish_bootstrap

* --- S4 hold switches (on p2), `in` on the OTA output side
XS4P voutp ap p2 p2b vddl vdd vss abish_bootstrap
XS4N voutn an p2 p2b vddl vdd vss abish_bootstrap

* --- sampling capacitors: 4 x 0.5 pF per side (18.26 um square MIM units, 1.5 fF/um^2),
* separate units for a common-centroid layout; top plate (PLUS) on x.
XCP1 xp ap cap_cmim w=18.26u l=18.26u
XCP2 xp ap cap_cmim w=18.26u l=18.26u
XCP3 xp ap cap_cmim w=18.26u l=18.26u
XCP4 xp ap cap_cmim w=18.26u l=18.26u
XCN1 xn an cap_cmim w=18.26u l=18.26u
XCN2 xn an cap_cmim w=18.26u l=18.26u
XCN3 xn an cap_cmim w=18.26u l=18.26u
XCN4 xn an cap_cmim w=18.26u l=18.26u

* --- S3: x to vcmi on p1. W set for Ron <= 300 ohm (within the 500 ohm budget) at vcmi = 0.27 V,
* Vgs = vddl - 0.27 = 0.77 V at ss_cold (keeps 500 + Ron + R_S3 below 1 kohm); minimum L: its
* charge is signal independent (vcmi fixed), so it only shifts the common mode and cancels
* between the pair.
XM3P xp p1 vcmi vss sg13_lv_nmos w=12u l=0.13u ng=4
XM3N xn p1 vcmi vss sg13_lv_nmos w=12u l=0.13u ng=4

* --- S5: voutp <-> voutn on p1. L = 1 um for the low threshold of longer devices (0.33 V at
* ss_cold against 0.55 V at minimum L); a PMOS on p1b in parallel carries the upper part of
* 0.29..0.79 V, where the NMOS gate drive (vddl - v) falls below threshold at 1.08 V.
XM5N voutp p1 voutn vss sg13_lv_nmos w=24u l=1u ng=4
XM5P voutp p1b voutn vdd sg13_lv_pmos w=24u l=1u ng=4

.ends abish_core
