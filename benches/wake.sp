Runlad switch array waking with DVDD absent

* AVDD up from the start, DVDD absent for 10 us, then a 1 ms ramp
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 PWL(0 0 10u 0 1.01m {dvdd} 1.1m {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFB 1

* Code 64 from the decoder in reset, its outputs on DVDD
RT0 DVDD THERM0 1k
RT1 0 THERM1 1k
RT2 0 THERM2 1k
RT3 0 THERM3 1k
RT4 0 THERM4 1k
RT5 0 THERM5 1k
RT6 0 THERM6 1k
RB0 0 BIN0 1k
RB1 0 BIN1 1k
RB2 0 BIN2 1k
RB3 0 BIN3 1k
RB4 0 BIN4 1k
RB5 0 BIN5 1k

* Core: switch array and ladder
XCORE THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VLAD VREFB AVDD DVDD 0 runlad_core
XCVLAD VLAD 0 cparasitic C=60f ; VLAD route to the output buffer, about 300 um

* Every level-shifter latch wakes in the pull-up state, held so through the operating point
.ic v(xcore.xswitch_xt0_shift)={vdd} v(xcore.xswitch_xt0_shift_b)=0
.ic v(xcore.xswitch_xt1_shift)={vdd} v(xcore.xswitch_xt1_shift_b)=0
.ic v(xcore.xswitch_xt2_shift)={vdd} v(xcore.xswitch_xt2_shift_b)=0
.ic v(xcore.xswitch_xt3_shift)={vdd} v(xcore.xswitch_xt3_shift_b)=0
.ic v(xcore.xswitch_xt4_shift)={vdd} v(xcore.xswitch_xt4_shift_b)=0
.ic v(xcore.xswitch_xt5_shift)={vdd} v(xcore.xswitch_xt5_shift_b)=0
.ic v(xcore.xswitch_xt6_shift)={vdd} v(xcore.xswitch_xt6_shift_b)=0
.ic v(xcore.xswitch_xb0_shift)={vdd} v(xcore.xswitch_xb0_shift_b)=0
.ic v(xcore.xswitch_xb1_shift)={vdd} v(xcore.xswitch_xb1_shift_b)=0
.ic v(xcore.xswitch_xb2_shift)={vdd} v(xcore.xswitch_xb2_shift_b)=0
.ic v(xcore.xswitch_xb3_shift)={vdd} v(xcore.xswitch_xb3_shift_b)=0
.ic v(xcore.xswitch_xb4_shift)={vdd} v(xcore.xswitch_xb4_shift_b)=0
.ic v(xcore.xswitch_xb5_shift)={vdd} v(xcore.xswitch_xb5_shift_b)=0
.ic v(xcore.xswitch_xterm_shift)={vdd} v(xcore.xswitch_xterm_shift_b)=0

* Tighten the charge and current tolerances, without which the mirrored array's extracted core
* stopped at typical with "timestep too small" on VREFB as the detector released the legs
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-13
.control
save v(vlad) v(vrefb) v(vrefsrc) v(dvdd) v(xcore.xswitch_dvok)
tran 1u 1.1m

* Show the array alive: VREFB at VREFIN and VLAD at code 64 at the end
meas tran vrefb_end avg v(vrefb) from=1.08m to=1.1m
meas tran vlad_end avg v(vlad) from=1.08m to=1.1m
meas tran vrefin_end avg v(vrefsrc) from=1.08m to=1.1m
let lsb = vrefb_end / 512
if abs(vrefb_end - vrefin_end) < lsb
  if abs(vlad_end - 64 * lsb) < 4 * lsb
    echo "alive: VLAD at code 64 after the ramp"

* Report the highest VLAD from 1 us on, in LSB
    meas tran vlad_peak max v(vlad) from=1u to=1.1m
    let vlad_peak_lsb = vlad_peak / lsb
    print vlad_peak_lsb
  else
    echo "dead: VLAD is not at code 64 after the ramp"
  end
else
  echo "dead: VREFB is not at VREFIN"
end
.endc
.end
