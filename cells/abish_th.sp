* abish_th: the ABISH channel top, a fully differential bootstrapped track-and-hold
* Ports: vinp vinn voutp voutn clk vdd vss
* clk low = track (p1, p1d high), clk high = hold (p2 high); output valid at the end of each hold.
* Not a signoff cell: every channel deck includes this file; its children are the listed leaf cells.
.subckt abish_th vinp vinn voutp voutn clk vdd vss
* phases and the local rail vddl for the clock logic and bootstrap charging
Xclk clk p1 p1b p1d p1db p2 p2b vddl vdd vss abish_clkgen
* bias current (sunk at ibias), vcmi = VDD/4 for the bottom plates, vocm = VDD/2 for the CMFB
Xbias ibias vcmi vocm vdd vss abish_bias
* four bootstrapped switches, both Cs, S3 and S5
Xcore vinp vinn xp xn voutp voutn vcmi p1 p1b p1d p1db p2 p2b vddl vdd vss abish_core
* polarity: xp (Cs whose plate a flips onto voutp) drives the inverting input inn, xn drives inp
Xota xn xp voutp voutn cmfb vbcm ibias vdd vss abish_ota
Xcmfb voutp voutn cmfb vocm vbcm p1 p1b p2 p2b vdd vss abish_cmfb
* nets between blocks, about 30 um each
Cw_xp xp vss 3f      ; wire load, estimate; dropped once drawn
Cw_xn xn vss 3f      ; wire load, estimate; dropped once drawn
Cw_clk clk vss 20f   ; wire load, estimate (clock pin to the clock generator); dropped once drawn
Cw_op voutp vss 6f   ; wire load, estimate; dropped once drawn
Cw_on voutn vss 6f   ; wire load, estimate; dropped once drawn
.ends abish_th
