switch_ron: on-resistance of one abish_bootstrap against vin, and of S3 and S5 inside abish_core
* X1: ck low for 200 ns (Cb charges to vddl), then held high; vin ramps 0.29 -> 0.91 V from 250 ns
* to 450 ns, out is forced 10 mV above in, Ron = 10 mV / I. Prints Ron over 0.3..0.8 V (input
* switch budget) and over 0.29..0.91 V (S4 on the OTA output).
* XC: the core with p1 high, p1d and p2 low. S3: xp forced 10 mV above vcmi = VDD/4.
* S5: voutp ramps 0.29 -> 0.79 V (250 ns to 450 ns), voutn forced 10 mV above it.
* tau_ns = (500 ohm + Ron,max(0.3..0.8) + R_S3) x 2 pF, budget 2 ns.
.include ../../cells/abish_bootstrap.sp
.include ../../cells/abish_core.sp
.options method=gear reltol=1e-4

Vdd  vdd  0 {vdd}
Vddl vddl 0 {vdd-0.04}
Vss  vss  0 0

* --- one bootstrapped switch, out = in + 10 mV
Vck  ck  0 PULSE(0 {vdd-0.04} 200n 0.5n 0.5n 1u 2u)
Vckb ckb 0 PULSE({vdd-0.04} 0 200n 0.5n 0.5n 1u 2u)
Vin  in  0 PWL(0 0.29 250n 0.29 450n 0.91 600n 0.91)
Eo1  o1x 0 in 0 1
Vo1  o1 o1x DC 0.01
X1 in o1 ck ckb vddl vdd vss abish_bootstrap

* --- core: S3 (xp = vcmi + 10 mV) and S5 (voutn = voutp + 10 mV)
Vp1   p1   0 {vdd-0.04}
Vp1b  p1b  0 0
Vp1d  p1d  0 0
Vp1db p1db 0 {vdd-0.04}
Vp2   p2   0 0
Vp2b  p2b  0 {vdd-0.04}
Vcmi  vcmi 0 {vdd/4}
Vinp  vinp 0 0.55
Vinn  vinn 0 0.55
Exp   xpx  0 vcmi 0 1
Vxp   xp xpx DC 0.01
Vlev  voutp 0 PWL(0 0.29 250n 0.29 450n 0.79 600n 0.79)
Evn   vnx 0 voutp 0 1
Vvn   voutn vnx DC 0.01
XC vinp vinn xp xn voutp voutn vcmi p1 p1b p1d p1db p2 p2b vddl vdd vss abish_core

.control
tran 0.1n 460n 0 0.5n
let ron = 0.01/abs(i(vo1))
let rs3 = 0.01/abs(i(vxp))
let rs5 = 0.01/abs(i(vvn))
* vin = 0.29 + 0.62 (t - 250 ns)/200 ns: 0.30 V at 253.2 ns, 0.80 V at 414.5 ns
meas tran ron_max_ohm max ron from=253.2n to=414.5n
meas tran ron_min_ohm min ron from=253.2n to=414.5n
let ron_var_ohm = ron_max_ohm - ron_min_ohm
meas tran ron4_max_ohm max ron from=250n to=450n
meas tran ron4_min_ohm min ron from=250n to=450n
meas tran s3_ron_ohm find rs3 at=240n
meas tran s5_ron_max_ohm max rs5 from=250n to=450n
meas tran s5_ron_min_ohm min rs5 from=250n to=450n
let tau_ns = (500 + ron_max_ohm + s3_ron_ohm)*2e-12*1e9
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_var_ohm = $&ron_var_ohm"
echo "ron4_max_ohm = $&ron4_max_ohm"
echo "s3_ron_ohm = $&s3_ron_ohm"
echo "s5_ron_max_ohm = $&s5_ron_max_ohm"
echo "tau_ns = $&tau_ns"
.endc
.end
