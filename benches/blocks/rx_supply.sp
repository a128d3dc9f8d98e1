abish rx supply: largest |Vgs|, |Vgd|, |Vds| of the pin receiver's devices with its pin at 0..1.32 V and VDD anywhere from 0 to 1.32 V, and the pin's current into vddl with VDD = 0
* abish_rx alone (design review V4) on an ideal vddl = 0.957 x VDD (abish_clkgen's ratio; with
* VDD = 0 the channel's vddl sits at 0 through its 1 kohm and 22.8 kohm, here a source at 0).
* The pin: a 5 MHz clock of 0.5 ns edges, 0..1.32 V (the top of the pin's range) through 50 ohm
* into 20 fF, from t = 0, whatever VDD does; held high from 2 to 3 us.
*   0 to 2 us     VDD = 0, the clock running (a clock before the supply)
*   2 to 3 us     VDD = 0, the pin held at 1.32 V: ipin_off_ua, ivddl_off_ua averaged 2.5 to 3 us
*                 (from the pin source, and into vddl's source, with no supply)
*   3 to 13 us    VDD ramps 0 -> 1.32 V with the clock running
*   13 to 23 us   VDD ramps 1.32 V -> 0 with the clock running
* Every node is saved; abish.stress reads stress.raw and the expanded listing and prints vmax_v
* and the worst device.
.include ../../cells/abish_rx.sp
VDD vdd 0 PWL(0 0 3u 0 13u 1.32 23u 0)
Evdl vddl 0 vdd 0 0.957
Vckr ckr 0 PULSE(0 1 0.3u 0.5n 0.5n 99.5n 200n)
Vh h 0 PWL(0 0 2.05u 0 2.0505u 1 3.05u 1 3.0505u 0)
Bpin pmix 0 V = 1.32 * (v(ckr)*(1 - v(h)) + v(h))
RP pmix pin 50
Cw pin 0 20f
XRX pin ck vddl vdd 0 abish_rx
Cck ck 0 15f
.control
listing expand > listing.txt
tran 0.2n 23u 0 0.5n
write stress.raw
meas tran ip_off avg i(Bpin) from=2.5u to=3u
meas tran id_off avg i(Evdl) from=2.5u to=3u
let ipin_off_ua = -ip_off*1e6
let ivddl_off_ua = id_off*1e6
echo "ipin_off_ua = $&ipin_off_ua"
echo "ivddl_off_ua = $&ivddl_off_ua"
.endc
.end
