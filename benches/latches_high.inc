* Level-shifter latch presets

* Pull every latch to its high state while PRESET is at 1, through 10 ohm
* A failed operating point of the whole converter at -40 C leaves .ic unusable, so the benches
* start from zero with uic and hold the latches high through the AVDD ramp instead.
bpreset_xt0_shift xdut.xanalog.xcore.xswitch.xt0.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xt0.shift) - v(avdd))
bpreset_xt0_shift_b xdut.xanalog.xcore.xswitch.xt0.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xt0.shift_b)
bpreset_xt1_shift xdut.xanalog.xcore.xswitch.xt1.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xt1.shift) - v(avdd))
bpreset_xt1_shift_b xdut.xanalog.xcore.xswitch.xt1.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xt1.shift_b)
bpreset_xt2_shift xdut.xanalog.xcore.xswitch.xt2.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xt2.shift) - v(avdd))
bpreset_xt2_shift_b xdut.xanalog.xcore.xswitch.xt2.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xt2.shift_b)
bpreset_xt3_shift xdut.xanalog.xcore.xswitch.xt3.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xt3.shift) - v(avdd))
bpreset_xt3_shift_b xdut.xanalog.xcore.xswitch.xt3.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xt3.shift_b)
bpreset_xt4_shift xdut.xanalog.xcore.xswitch.xt4.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xt4.shift) - v(avdd))
bpreset_xt4_shift_b xdut.xanalog.xcore.xswitch.xt4.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xt4.shift_b)
bpreset_xt5_shift xdut.xanalog.xcore.xswitch.xt5.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xt5.shift) - v(avdd))
bpreset_xt5_shift_b xdut.xanalog.xcore.xswitch.xt5.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xt5.shift_b)
bpreset_xt6_shift xdut.xanalog.xcore.xswitch.xt6.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xt6.shift) - v(avdd))
bpreset_xt6_shift_b xdut.xanalog.xcore.xswitch.xt6.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xt6.shift_b)
bpreset_xb0_shift xdut.xanalog.xcore.xswitch.xb0.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xb0.shift) - v(avdd))
bpreset_xb0_shift_b xdut.xanalog.xcore.xswitch.xb0.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xb0.shift_b)
bpreset_xb1_shift xdut.xanalog.xcore.xswitch.xb1.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xb1.shift) - v(avdd))
bpreset_xb1_shift_b xdut.xanalog.xcore.xswitch.xb1.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xb1.shift_b)
bpreset_xb2_shift xdut.xanalog.xcore.xswitch.xb2.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xb2.shift) - v(avdd))
bpreset_xb2_shift_b xdut.xanalog.xcore.xswitch.xb2.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xb2.shift_b)
bpreset_xb3_shift xdut.xanalog.xcore.xswitch.xb3.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xb3.shift) - v(avdd))
bpreset_xb3_shift_b xdut.xanalog.xcore.xswitch.xb3.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xb3.shift_b)
bpreset_xb4_shift xdut.xanalog.xcore.xswitch.xb4.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xb4.shift) - v(avdd))
bpreset_xb4_shift_b xdut.xanalog.xcore.xswitch.xb4.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xb4.shift_b)
bpreset_xb5_shift xdut.xanalog.xcore.xswitch.xb5.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xb5.shift) - v(avdd))
bpreset_xb5_shift_b xdut.xanalog.xcore.xswitch.xb5.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xb5.shift_b)
bpreset_xterm_shift xdut.xanalog.xcore.xswitch.xterm.shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch.xterm.shift) - v(avdd))
bpreset_xterm_shift_b xdut.xanalog.xcore.xswitch.xterm.shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch.xterm.shift_b)
