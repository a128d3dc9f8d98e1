* Sources of the sine record, included by benches/sine.sp and benches/ripple.sp: clk (5 MHz,
* clk high = hold from 1.3 us) and 1.0 Vppd differential at 31/64 x 5 MHz around 0.55 V.
Vck ckdrv 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
.param fin = '31/64*5e6'
Vsp srcp 0 SIN(0.55 0.25 {fin})
Vsn srcn 0 SIN(0.55 -0.25 {fin})
