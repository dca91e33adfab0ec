* Level-shifter latch presets

* Pull every latch to its high state while PRESET is at 1, through 10 ohm
* A failed operating point of the whole converter at -40 C leaves .ic unusable, so the benches
* start from zero with uic and hold the latches high through the AVDD ramp instead.
bpreset_xt0_shift xdut.xanalog.xcore.xswitch_xt0_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xt0_shift) - v(avdd))
bpreset_xt0_shift_b xdut.xanalog.xcore.xswitch_xt0_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xt0_shift_b)
bpreset_xt1_shift xdut.xanalog.xcore.xswitch_xt1_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xt1_shift) - v(avdd))
bpreset_xt1_shift_b xdut.xanalog.xcore.xswitch_xt1_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xt1_shift_b)
bpreset_xt2_shift xdut.xanalog.xcore.xswitch_xt2_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xt2_shift) - v(avdd))
bpreset_xt2_shift_b xdut.xanalog.xcore.xswitch_xt2_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xt2_shift_b)
bpreset_xt3_shift xdut.xanalog.xcore.xswitch_xt3_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xt3_shift) - v(avdd))
bpreset_xt3_shift_b xdut.xanalog.xcore.xswitch_xt3_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xt3_shift_b)
bpreset_xt4_shift xdut.xanalog.xcore.xswitch_xt4_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xt4_shift) - v(avdd))
bpreset_xt4_shift_b xdut.xanalog.xcore.xswitch_xt4_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xt4_shift_b)
bpreset_xt5_shift xdut.xanalog.xcore.xswitch_xt5_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xt5_shift) - v(avdd))
bpreset_xt5_shift_b xdut.xanalog.xcore.xswitch_xt5_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xt5_shift_b)
bpreset_xt6_shift xdut.xanalog.xcore.xswitch_xt6_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xt6_shift) - v(avdd))
bpreset_xt6_shift_b xdut.xanalog.xcore.xswitch_xt6_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xt6_shift_b)
bpreset_xb0_shift xdut.xanalog.xcore.xswitch_xb0_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xb0_shift) - v(avdd))
bpreset_xb0_shift_b xdut.xanalog.xcore.xswitch_xb0_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xb0_shift_b)
bpreset_xb1_shift xdut.xanalog.xcore.xswitch_xb1_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xb1_shift) - v(avdd))
bpreset_xb1_shift_b xdut.xanalog.xcore.xswitch_xb1_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xb1_shift_b)
bpreset_xb2_shift xdut.xanalog.xcore.xswitch_xb2_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xb2_shift) - v(avdd))
bpreset_xb2_shift_b xdut.xanalog.xcore.xswitch_xb2_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xb2_shift_b)
bpreset_xb3_shift xdut.xanalog.xcore.xswitch_xb3_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xb3_shift) - v(avdd))
bpreset_xb3_shift_b xdut.xanalog.xcore.xswitch_xb3_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xb3_shift_b)
bpreset_xb4_shift xdut.xanalog.xcore.xswitch_xb4_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xb4_shift) - v(avdd))
bpreset_xb4_shift_b xdut.xanalog.xcore.xswitch_xb4_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xb4_shift_b)
bpreset_xb5_shift xdut.xanalog.xcore.xswitch_xb5_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xb5_shift) - v(avdd))
bpreset_xb5_shift_b xdut.xanalog.xcore.xswitch_xb5_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xb5_shift_b)
bpreset_xterm_shift xdut.xanalog.xcore.xswitch_xterm_shift 0 I = 0.1 * v(preset) * (v(xdut.xanalog.xcore.xswitch_xterm_shift) - v(avdd))
bpreset_xterm_shift_b xdut.xanalog.xcore.xswitch_xterm_shift_b 0 I = 0.1 * v(preset) * v(xdut.xanalog.xcore.xswitch_xterm_shift_b)
