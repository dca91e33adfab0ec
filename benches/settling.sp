Runlad settling from code 64 to 511 into 10 pF
.include spice/runlad.spice
.include benches/code_drive.spice

* Supplies and reference
* Supplies ramp from 0 in 5 us, so the run starts from a known power-up state
VAVDD AVDD 0 PWL(0 0 5u {vdd})
VDVDD DVDD 0 PWL(0 0 5u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Code 64 from reset, 511 loaded at 13 us
VSEQ SEQ 0 PWL(0 0.064 12.95u 0.064 12.950001u 0.511)
XCODE SEQ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 code_drive

* Load strobe and clock, one pulse
VLOAD LOADS 0 PWL(0 0 12.99u 0 12.9901u {dvdd} 13.01u {dvdd} 13.0101u 0)
VCLK CLKS 0 PWL(0 0 13u 0 13.0001u {dvdd} 13.005u {dvdd} 13.0051u 0)
VRST RSTS 0 PWL(0 0 8u 0 8.0001u {dvdd})
RLOAD LOADS LOAD 1k
RCLK CLKS CLK 1k
RRST RSTS RST_N 1k
CLOAD LOAD 0 50f
CCLK CLK 0 50f
CRST RST_N 0 50f

* Converter and its load
XDUT AVDD DVDD 0 VREFIN CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 LOAD CLK RST_N VOUT runlad
CL VOUT 0 10p

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(clk) v(vrefin) v(xdut.xanalog.vrefb)
tran 5n 18.5u uic

* Show the converter alive at code 64 before the load
meas tran vrefb_64 avg v(xdut.xanalog.vrefb) from=12.8u to=12.9u
meas tran vout_64 avg v(vout) from=12.8u to=12.9u
meas tran vrefin_64 avg v(vrefin) from=12.8u to=12.9u
let lsb = vrefin_64 / 512
if abs(vrefb_64 - vrefin_64) < lsb
  if abs(vout_64 - 64 * lsb) < 4 * lsb
    echo "alive: VREFB and VOUT at code 64"
    wrdata settling.dat v(vout) v(clk)
    echo "wrote settling.dat"
  else
    echo "dead: VOUT is not at code 64"
  end
else
  echo "dead: VREFB is not at VREFIN"
end
.endc
.end
