Runlad through an AVDD brown-out to 1.0 V
.include spice/runlad.spice
.include benches/code_drive.spice
.include benches/latches_high.inc

* Both supplies ramp in 10 us, every latch held high until 5 us and released while DVDD is still
* below the detector's threshold, AVDD falls to 1.0 V at 27 us for 10 us
VAVDD AVDD 0 PWL(0 0 10u {vdd} 27u {vdd} 28u 1.0 38u 1.0 39u {vdd})
VPRESET PRESET 0 PWL(0 1 5u 1 6u 0)
VDVDD DVDD 0 PWL(0 0 10u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Code 64 from reset until 15 us, 300 loaded at 20 us, code lines low again at 21 us
VRELEASE RELEASE 0 PWL(0 0 15u 0 15.01u 1)
BRST RSTS 0 V = v(dvdd) * v(release)
VSEQ SEQ 0 PWL(0 0.064 19.95u 0.064 19.950001u 0.300 21u 0.300 21.000001u 0)
XCODE SEQ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 code_drive
VLOAD LOADS 0 PWL(0 0 19.99u 0 19.9901u {dvdd} 20.01u {dvdd} 20.0101u 0)
VCLK CLKS 0 PWL(0 0 20u 0 20.0001u {dvdd} 20.005u {dvdd} 20.0051u 0)
RLOAD LOADS LOAD 1k
RCLK CLKS CLK 1k
RRST RSTS RST_N 1k
CLOAD LOAD 0 50f
CCLK CLK 0 50f
CRST RST_N 0 50f

* Converter and its load
XDUT AVDD DVDD 0 VREFIN CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 LOAD CLK RST_N VOUT runlad
CL VOUT 0 10p

* Give every node 1 Tohm to ground, so the latch nodes held by leakage alone at -40 C keep a usable timestep
.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vout) v(vrefin) v(dvdd) v(avdd) v(xdut.xanalog.vrefb) v(xdut.xanalog.vlad) v(xdut.xanalog.xbias.vres)
tran 10n 57u uic

* Keep the supplies and VOUT for the datasheet
set wr_singlescale
set wr_vecnames
wrdata sequence.dat v(avdd) v(dvdd) v(vout)

* Show the converter alive at code 300 before the brown-out
meas tran vrefb_300 avg v(xdut.xanalog.vrefb) from=26u to=27u
meas tran vout_300 avg v(vout) from=26u to=27u
meas tran vrefin_300 avg v(vrefin) from=26u to=27u
meas tran vres_300 avg v(xdut.xanalog.xbias.vres) from=26u to=27u
let lsb = vrefin_300 / 512
if abs(vrefb_300 - vrefin_300) < lsb
  if abs(vout_300 - 300 * lsb) < 4 * lsb
    echo "alive: VREFB at VREFIN and VOUT at code 300 before the brown-out"

* Started: bias current within 10% of its value before the brown-out and VREFB within 1 LSB of VREFIN
    let bias_ok = abs(v(xdut.xanalog.xbias.vres) / vres_300 - 1) <= 0.1
    let ref_ok = abs(v(xdut.xanalog.vrefb) - v(vrefin)) <= lsb
    let started = bias_ok * ref_ok
    meas tran started_end find started at=56u
    meas tran vres_low min v(xdut.xanalog.xbias.vres) from=29u to=38u
    let bias_low = vres_low / vres_300
    print bias_low
    if started_end > 0.5

* The brown-out always stops VREFB, so a last rise exists
      meas tran last_start when started=0.5 rise=last
      let restart_us = (last_start - 39u) * 1e6
      if restart_us < 0
        let restart_us = 0
      end
      print restart_us

* Report the code that VOUT holds after the brown-out
      meas tran vout_after avg v(vout) from=55u to=57u
      let after_error_lsb = abs(vout_after - 300 * lsb) / lsb
      print after_error_lsb
    else
      echo "not started again 17 us after the brown-out"
    end
  else
    echo "dead: VOUT $&vout_300 V is not at code 300 before the brown-out"
  end
else
  echo "dead: VREFB $&vrefb_300 V is not at VREFIN"
end
.endc
.end
