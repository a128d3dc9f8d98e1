switch_stress: largest |Vgs|, |Vgd|, |Vds| over every MOS of one abish_bootstrap, supply ramp and 5 MHz clocking
* One cell, vin held at 0.29 V and then at 0.91 V (two runs via alterparam), driven through 500 ohm;
* out loaded by the 2 pF sampling capacitor. Supply and vddl (VDD - 40 mV) ramp from 0 in 1 us,
* clock starts at 1.1 us: 5 MHz, 0.5 ns edges, 0..vddl, through 50 ohm. Prints vmax_v and the
* device/terminal pair that sets it, the bootstrap drive k*vddl and the turn-off order
* (order_ns = time g leaves the top plate (top - g > 0.1 V) minus time the bottom plate is below 0.1 V;
* > 0 means bottom plate first) and toff_ns (ck 50 % fall to g < 0.3 V).
.include ../../cells/abish_bootstrap.sp
.param vin=0.29
.options method=gear reltol=1e-4

Vdd  vdd  0 PWL(0 0 1u {vdd})
Vddl vddl 0 PWL(0 0 1u {vdd-0.04})
Vss  vss  0 0
* normalized clocks scaled by vddl (an ideal clock generator stands for abish_clkgen here)
Vcn  cn  0 PULSE(0 1 1.1u 0.5n 0.5n 99.5n 200n)
Vcbn cbn 0 PULSE(1 0 1.1u 0.5n 0.5n 99.5n 200n)
Bck  ckr  0 V = v(vddl)*v(cn)
Bckb ckbr 0 V = v(vddl)*v(cbn)
Rck  ckr  ck  50
Rckb ckbr ckb 50
Vin  vsrc 0 {vin}
Rin  vsrc in 500
X1 in out ck ckb vddl vdd vss abish_bootstrap
Cs out 0 2p

.control
set dn = ( xm11 xm9 xm4 xm3 xm8 xm5 xm12 xm13 xm7 xm10 xm14 xmd1n xmd1p xmd2n xmd2p xmn1 xmn2 xmp1 xmp2 xmc1 xmc2 xmc3 xmn3 xmn4 xmp3 xmp4 xmc4 xmc5 )
set dd = ( out x1.bot x1.bot x1.top x1.g x1.n8g x1.n8g x1.n8g x1.g x1.n7 x1.n7 x1.ckn x1.ckn x1.ckd x1.ckd x1.pd x1.pd x1.pdm x1.pd vss vddl vss x1.m4g x1.m4m x1.m4g x1.m4g vss vss )
set dg = ( x1.g x1.g x1.m4g x1.g x1.n8g x1.g ck x1.g vddl x1.pd x1.pd ck ck x1.ckn x1.ckn ck x1.ckd ck x1.ckd x1.ckn x1.ckn x1.n7 x1.ckd ck ck x1.ckd x1.ckd x1.m4g )
set ds = ( in in vss vddl x1.top x1.top x1.bot x1.bot x1.n7 vss vddl vss vddl vss vddl vss vss vddl x1.pdm vss vddl vss x1.m4m vss vddl vddl vss vss )
let vmax_v = 0
set worst = none
foreach vv 0.29 0.91
  alterparam vin = $vv
  reset
  tran 0.05n 1.7u 0 0.2n
  let i = 1
  while i <= 28
    set n = $dn[$&i]
    set d = $dd[$&i]
    set g = $dg[$&i]
    set s = $ds[$&i]
    let wgs = vecmax(abs(v($g)-v($s)))
    let wgd = vecmax(abs(v($g)-v($d)))
    let wds = vecmax(abs(v($d)-v($s)))
    if wgs > vmax_v
      let vmax_v = wgs
      set worst = "x1.$n vgs at vin $vv"
    end
    if wgd > vmax_v
      let vmax_v = wgd
      set worst = "x1.$n vgd at vin $vv"
    end
    if wds > vmax_v
      let vmax_v = wds
      set worst = "x1.$n vds at vin $vv"
    end
    let i = i + 1
  end
  * bootstrap drive in the third on phase, and turn-off order at the third falling edge (1.6 us)
  let kv = v(x1.g)-v(in)
  let gr = v(x1.top)-v(x1.g)
  meas tran kvdd_v find kv at=1.59u
  meas tran t_ck when v(ck)=0.64 fall=1 from=1.5995u
  meas tran t_bot when v(x1.bot)=0.1 fall=1 from=1.5995u
  meas tran t_g when gr=0.1 rise=1 from=1.5995u
  meas tran t_gl when v(x1.g)=0.3 fall=1 from=1.5995u
  let order_ns = (t_g - t_bot)*1e9
  let toff_ns = (t_gl - t_ck)*1e9
  echo "vin_$vv: kvdd_v = $&kvdd_v order_ns = $&order_ns toff_ns = $&toff_ns"
end
echo "vmax_v = $&vmax_v"
echo "* worst device: $worst"
.endc
.end
