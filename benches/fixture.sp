* ABISH channel fixture, included by every channel deck (not a bench on its own).
* The deck defines the clock source at ckdrv (0..{vdd}, 0.5 ns edges, clk low = track)
* and the input sources Vsp srcp 0 ... and Vsn srcn 0 ... (0.55 V common mode).
* Supply: ramp from 0 to {vdd} in 1 us (no deck relies on an operating point), in series with
* Vrip, a 1 MHz sine of zero amplitude that benches/ripple.sp alters to 10 mV.
Vdd vdd vddq PWL(0 0 1u {vdd})
Vrip vddq 0 SIN(0 0 1meg 1u)
* Clock: through 50 ohm.
Rck ckdrv clk 50
* Input: 500 ohm per side.
Rsp srcp vinp 500
Rsn srcn vinn 500
* Next stage: 1 pF sampling capacitor per side, on the kit's MIM (25.8 um square).
XCLp voutp 0 cap_cmim w=25.8u l=25.8u
XCLn voutn 0 cap_cmim w=25.8u l=25.8u
Xdut vinp vinn voutp voutn clk vdd 0 abish_th
.options method=gear reltol=1e-4 abstol=1e-13
