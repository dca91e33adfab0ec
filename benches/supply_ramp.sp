Runlad on a 1 ms ramp of both supplies
.include spice/runlad.spice
.include benches/code_drive.spice
.include benches/latches_high.inc

* Both supplies ramp from 0 in 1 ms, every latch held high until 500 us while DVDD is below the
* detector's threshold
VAVDD AVDD 0 PWL(0 0 1m {vdd})
VPRESET PRESET 0 PWL(0 1 500u 1 510u 0)
VDVDD DVDD 0 PWL(0 0 1m {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* RST_N held low through the ramp and released at 1.02 ms, no load
VRELEASE RELEASE 0 PWL(0 0 1.02m 0 1.02001m 1)
BRST RSTS 0 V = v(dvdd) * v(release)
VSEQ SEQ 0 0
XCODE SEQ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 code_drive
RLOAD LOAD 0 1k
RCLK CLK 0 1k
RRST RSTS RST_N 1k
CRST RST_N 0 50f

* Converter and its load
XDUT AVDD DVDD 0 VREFIN CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 LOAD CLK RST_N VOUT runlad
CL VOUT 0 10p

* Give every node 1 Tohm to ground, so the latch nodes held by leakage alone at -40 C keep a usable timestep
.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vout) v(vrefin) v(avdd) v(dvdd) v(xdut.xanalog.vrefb) v(xdut.xanalog.vlad) v(xdut.xanalog.xbias.vres)
tran 100n 1.1m uic

* Show the converter alive at code 64 after the reset
meas tran vrefb_end avg v(xdut.xanalog.vrefb) from=1.09m to=1.1m
meas tran vout_end avg v(vout) from=1.09m to=1.1m
meas tran vrefin_end avg v(vrefin) from=1.09m to=1.1m
meas tran vres_end find v(xdut.xanalog.xbias.vres) at=1.1m
let lsb = vrefin_end / 512
if abs(vrefb_end - vrefin_end) < lsb
  if abs(vout_end - 64 * lsb) < 4 * lsb
    echo "alive: VREFB at VREFIN and VOUT at code 64 after the reset"

* Report the highest VOUT and VLAD through the ramp with RST_N low
    meas tran vout_ramp max v(vout) from=0 to=1.02m
    meas tran vlad_ramp max v(xdut.xanalog.vlad) from=0 to=1.02m
    let ramp_vout_lsb = vout_ramp / lsb
    let ramp_vlad_lsb = vlad_ramp / lsb
    print ramp_vout_lsb ramp_vlad_lsb

* Started: bias current within 10% of its value at 1.1 ms and VREFB within 1 LSB of VREFIN
    let bias_ok = abs(v(xdut.xanalog.xbias.vres) / vres_end - 1) <= 0.1
    let ref_ok = abs(v(xdut.xanalog.vrefb) - v(vrefin)) <= lsb
    let started = bias_ok * ref_ok
    meas tran last_start when started=0.5 rise=last
    let startup_us = (last_start - 1m) * 1e6
    if startup_us < 0
      let startup_us = 0
    end
    let error_lsb = abs(vout_end - 64 * lsb) / lsb
    print startup_us error_lsb
  else
    echo "dead: VOUT $&vout_end V is not at code 64 after the reset"
  end
else
  echo "dead: VREFB $&vrefb_end V is not at VREFIN"
end
.endc
.end
