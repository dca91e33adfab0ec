Runlad start-up on a 10 us supply ramp
.include spice/runlad.spice
.include benches/code_drive.spice

* Both supplies ramp from 0 in 10 us
VAVDD AVDD 0 PWL(0 0 10u {vdd})
VDVDD DVDD 0 PWL(0 0 10u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* RST_N held low, code lines low, no clock
VSEQ SEQ 0 0
XCODE SEQ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 code_drive
RLOAD LOAD 0 1k
RCLK CLK 0 1k
RRST RST_N 0 1k

* Converter and its load
XDUT AVDD DVDD 0 VREFIN CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 LOAD CLK RST_N VOUT runlad
CL VOUT 0 10p

.option method=gear reltol=1e-4
.control
save v(vout) v(vrefin) v(xdut.xanalog.vrefb) v(xdut.xanalog.xbias.vres)
tran 10n 32u uic

* Started: bias current within 10% of its value at 30 us and VREFB within 1 LSB of VREFIN
meas tran vres_30 find v(xdut.xanalog.xbias.vres) at=30u
meas tran vrefin_30 find v(vrefin) at=30u
let lsb = vrefin_30 / 512
let bias_ok = abs(v(xdut.xanalog.xbias.vres) / vres_30 - 1) <= 0.1
let ref_ok = abs(v(xdut.xanalog.vrefb) - v(vrefin)) <= lsb
let started = bias_ok * ref_ok
meas tran started_30 find started at=30u
if started_30 > 0.5
  echo "alive: bias and VREFB settled by 30 us"

* Every run starts unsettled at zero supply, so a last rise always exists
  meas tran last_start when started=0.5 rise=last
  let startup_us = (last_start - 10u) * 1e6
  if startup_us < 0
    let startup_us = 0
  end
  print startup_us
else
  echo "dead: not started at 30 us"
end
.endc
.end
