Runlad with DVDD first and AVDD later
.include spice/runlad.spice
.include benches/code_drive.spice

* DVDD ramps in 10 us, AVDD stays absent until 25 us and ramps in 10 us
* The latches are not preset here, because their inputs are driven from DVDD while AVDD ramps and a
* preset held against them would only show the preset.
VAVDD AVDD 0 PWL(0 0 25u 0 35u {vdd})
VDVDD DVDD 0 PWL(0 0 10u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* RST_N held low through the DVDD ramp and released at 15 us, before AVDD comes, no load
VRELEASE RELEASE 0 PWL(0 0 15u 0 15.01u 1)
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
save v(vout) v(vrefin) v(dvdd) v(avdd) v(xdut.xanalog.vrefb) v(xdut.xanalog.vlad)
tran 10n 55u uic

* Keep the supplies and VOUT for the datasheet
set wr_singlescale
set wr_vecnames
wrdata sequence.dat v(avdd) v(dvdd) v(vout)

* Show the converter alive at code 64 after AVDD comes
meas tran vrefb_end avg v(xdut.xanalog.vrefb) from=52u to=55u
meas tran vout_end avg v(vout) from=52u to=55u
meas tran vrefin_end avg v(vrefin) from=52u to=55u
let lsb = vrefin_end / 512
if abs(vrefb_end - vrefin_end) < lsb
  if abs(vout_end - 64 * lsb) < 4 * lsb
    echo "alive: VREFB at VREFIN and VOUT at code 64"

* Report the highest VOUT and VLAD from the start of the AVDD ramp on, and the code at the end
    meas tran vout_avdd_ramp max v(vout) from=25u to=55u
    meas tran vlad_avdd_ramp max v(xdut.xanalog.vlad) from=25u to=55u
    let avdd_ramp_vout_lsb = vout_avdd_ramp / lsb
    let avdd_ramp_vlad_lsb = vlad_avdd_ramp / lsb
    let error_lsb = abs(vout_end - 64 * lsb) / lsb
    print avdd_ramp_vout_lsb avdd_ramp_vlad_lsb error_lsb
  else
    echo "dead: VOUT $&vout_end V is not at code 64"
  end
else
  echo "dead: VREFB $&vrefb_end V is not at VREFIN"
end
.endc
.end
