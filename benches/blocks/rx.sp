abish rx: pin receiver thresholds (VIH, VIL), pin and supply current held high and low, edge delay
* abish_rx alone on an ideal vddl = 0.957 x {vdd} (abish_clkgen's ratio). The pin ramps slowly
* (quasi-static: 0 to {vpin} in 2 us and back) for the thresholds; then a 5 MHz clock of 0.5 ns
* edges through 50 ohm, swinging 0..{vpin}, for the delays; then held high and held low for the
* currents. Thresholds: the pin's level at ck's mid-crossing (vddl/2), rising (VIH: ck rises once
* the pin is above it) and falling (VIL).
*   vih_v, vil_v            thresholds on the slow ramp
*   t_rise_ns, t_fall_ns    pin's mid-crossing to ck's mid-crossing (vddl/2), 0.5 ns pin edges
*   ipin_hi_na, ipin_lo_na  current from the pin source, held high / held low (nA, averaged)
*   ivddl_hi_na, ivddl_lo_na current from vddl, held high / held low (nA)
*   qpin_fc                 charge from the pin source over one rising edge (fC)
.include ../../cells/abish_rx.sp
.param vpin = {vdd}
.csparam vpinc = {vpin}
VDD vdd 0 {vdd}
VDL vddl 0 {0.957*vdd}
* 0-2 us slow ramp up, 2-4 us down; clock 5..6 us; held high 6.5..8 us; held low 8..9.5 us
VP pdrv 0 PWL(0 0 2u {vpin} 4u 0 5u 0 5.0005u {vpin} 5.1u {vpin} 5.1005u 0 5.2u 0 5.2005u {vpin}
+ 5.3u {vpin} 5.3005u 0 6.5u 0 6.5005u {vpin} 8u {vpin} 8.0005u 0 9.5u 0)
RP pdrv pin 50
Cw pin 0 20f
XRX pin ck vddl vdd 0 abish_rx
Cck ck 0 15f
.tran 0.5n 9.5u 0 1n
.control
run
let vh = 0.957*vdd/2
meas tran tih when v(ck)=vh rise=1 td=0 to=2u
meas tran til when v(ck)=vh fall=1 td=2u to=4u
meas tran vih_v find v(pin) at=tih
meas tran vil_v find v(pin) at=til
let pm = vpinc/2
meas tran tpr when v(pin)=pm rise=1 td=5.15u
meas tran tcr when v(ck)=vh rise=1 td=5.15u
meas tran tpf when v(pin)=pm fall=1 td=5.25u
meas tran tcf when v(ck)=vh fall=1 td=5.25u
let t_rise_ns = (tcr - tpr)*1e9
let t_fall_ns = (tcf - tpf)*1e9
meas tran ip_hi avg i(VP) from=7.5u to=8u
meas tran ip_lo avg i(VP) from=9u to=9.5u
meas tran id_hi avg i(VDL) from=7.5u to=8u
meas tran id_lo avg i(VDL) from=9u to=9.5u
meas tran qp integ i(VP) from=5.195u to=5.25u
let ipin_hi_na = -ip_hi*1e9
let ipin_lo_na = -ip_lo*1e9
let ivddl_hi_na = -id_hi*1e9
let ivddl_lo_na = -id_lo*1e9
let qpin_fc = -qp*1e15
meas tran vb_max max v(xrx.b) from=0 to=9.5u
meas tran vb_min min v(xrx.b) from=0 to=9.5u
meas tran vck_max max v(ck) from=0 to=9.5u
meas tran vck_min min v(ck) from=0 to=9.5u
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "ipin_hi_na = $&ipin_hi_na"
echo "ipin_lo_na = $&ipin_lo_na"
echo "ivddl_hi_na = $&ivddl_hi_na"
echo "ivddl_lo_na = $&ivddl_lo_na"
echo "qpin_fc = $&qpin_fc"
.endc
.end
