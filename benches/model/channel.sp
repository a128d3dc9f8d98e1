abish model, channel: the whole channel's static transfer, one DC level held each period
* Block bench of benches/model.py, which fills in the files signoff supplies, the channel top
* and fixture (cells/abish_th.sp, benches/fixture.sp: 500 ohm source, 1 pF next stage, the
* supply ramp) and channel_input.sp, the staircase typed out by benches/model_blocks.py. The
* channel starts from nothing as in benches/sine.sp; the first level is sampled at the same hold
* as the sine record's first sample (hold 19), when the output common mode has settled through
* the switched-capacitor CMFB. Each level is held for one period (the input moves 5 ns into the
* track phase) and read 98 ns into the hold, as the sine bench reads: the held value with the
* sampler, the OTA over the swing and the CMFB together, at DC.
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.include THTOP
.include FIXTURE
Vck ckdrv 0 PULSE(0 {vdd} 1.3u 0.5n 0.5n 99.5n 200n)
.include channel_input.sp
.save v(voutp) v(voutn)
.control
tran 0.5n TSTOP 0 1n uic
let vd = v(voutp) - v(voutn)
wrdata channel.dat vd
.endc
.end
