Runlad with AVDD first and DVDD absent
.include spice/runlad.spice
.include benches/code_drive.spice
.include benches/latches_high.inc

* AVDD ramps in 10 us with every latch held high, DVDD absent for 50 us more, then a 10 us ramp
VAVDD AVDD 0 PWL(0 0 10u {vdd})
VPRESET PRESET 0 PWL(0 1 10u 1 11u 0)
VDVDD DVDD 0 PWL(0 0 60u 0 70u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* RST_N held low through the DVDD ramp and released at 75 us, no load
VRELEASE RELEASE 0 PWL(0 0 75u 0 75.01u 1)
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
save v(vout) v(vrefin) v(avdd) v(dvdd) v(xdut.xanalog.vrefb) v(xdut.xanalog.vlad)
tran 10n 85u uic

* Keep the supplies and VOUT for the datasheet
set wr_singlescale
set wr_vecnames
wrdata sequence.dat v(avdd) v(dvdd) v(vout)

* Show the converter alive at code 64 after the reset
meas tran vrefb_end avg v(xdut.xanalog.vrefb) from=80u to=85u
meas tran vout_end avg v(vout) from=80u to=85u
meas tran vrefin_end avg v(vrefin) from=80u to=85u
let lsb = vrefin_end / 512
if abs(vrefb_end - vrefin_end) < lsb
  if abs(vout_end - 64 * lsb) < 4 * lsb
    echo "alive: VREFB at VREFIN and VOUT at code 64 after the reset"

* Report the highest VOUT and VLAD while AVDD ramps and while it stays up, DVDD absent
    meas tran vout_avdd_ramp max v(vout) from=0 to=10u
    meas tran vlad_avdd_ramp max v(xdut.xanalog.vlad) from=0 to=10u
    meas tran vout_absent max v(vout) from=10u to=60u
    meas tran vlad_absent max v(xdut.xanalog.vlad) from=10u to=60u
    let avdd_ramp_vout_lsb = vout_avdd_ramp / lsb
    let avdd_ramp_vlad_lsb = vlad_avdd_ramp / lsb
    let absent_vout_lsb = vout_absent / lsb
    let absent_vlad_lsb = vlad_absent / lsb
    print avdd_ramp_vout_lsb avdd_ramp_vlad_lsb absent_vout_lsb absent_vlad_lsb

* Report the highest VOUT while DVDD ramps with RST_N low, and the code after the reset
    meas tran vout_dvdd_ramp max v(vout) from=60u to=75u
    let dvdd_ramp_vout_lsb = vout_dvdd_ramp / lsb
    let error_lsb = abs(vout_end - 64 * lsb) / lsb
    print dvdd_ramp_vout_lsb error_lsb
  else
    echo "dead: VOUT $&vout_end V is not at code 64 after the reset"
  end
else
  echo "dead: VREFB $&vrefb_end V is not at VREFIN"
end
.endc
.end
