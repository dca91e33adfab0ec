Runlad model characterisation, step from code 64 to 511 and back
* The model bench adds the corner's header and the cells after this title
.include spice/runlad.spice

* Supplies and reference
* Supplies ramp from 0 in 5 us, so the run starts from a known power-up state
VAVDD AVDD 0 PWL(0 0 5u {vdd})
VDVDD DVDD 0 PWL(0 0 5u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Code 64 from reset, 511 loaded at 10 us and 64 again at 15.2 us
* Each code line is its own PWL source, because a sequence node swept through
* every code between 64 and 511 flips the low lines hundreds of times in 1 ns
* and costs thousands of timesteps. CODE6 is high at both codes.
VUP UPS 0 PWL(0 0 9.95u 0 9.9501u {dvdd} 15.15u {dvdd} 15.1501u 0)
VSIX SIXS 0 {dvdd}
RC0 UPS CODE0 1k
RC1 UPS CODE1 1k
RC2 UPS CODE2 1k
RC3 UPS CODE3 1k
RC4 UPS CODE4 1k
RC5 UPS CODE5 1k
RC6 SIXS CODE6 1k
RC7 UPS CODE7 1k
RC8 UPS CODE8 1k
CC0 CODE0 0 50f
CC1 CODE1 0 50f
CC2 CODE2 0 50f
CC3 CODE3 0 50f
CC4 CODE4 0 50f
CC5 CODE5 0 50f
CC6 CODE6 0 50f
CC7 CODE7 0 50f
CC8 CODE8 0 50f

* Load strobe and clock, pulsed only at the two loads
VLOAD LOADS 0 PULSE(0 {dvdd} 9.99u 100p 100p 20n 5.2u 2)
VCLK CLKS 0 PULSE(0 {dvdd} 10u 100p 100p 5n 5.2u 2)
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

* Give every node 1 Tohm to ground, as the function bench does after a timestep stop at a load edge
.option method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(clk) v(vrefin) v(xdut.xanalog.vrefb)
tran 10n 20.3u uic

* Show VREFB at VREFIN and VOUT at its code before each load and at the end
meas tran vrefin_64 avg v(vrefin) from=9.8u to=9.9u
meas tran vrefb_64 avg v(xdut.xanalog.vrefb) from=9.8u to=9.9u
meas tran vout_64 avg v(vout) from=9.8u to=9.9u
meas tran vout_511 avg v(vout) from=15u to=15.1u
meas tran vout_end avg v(vout) from=20.2u to=20.3u
let lsb = vrefin_64 / 512
if abs(vrefb_64 - vrefin_64) < lsb
  if (abs(vout_64 - 64 * lsb) < 4 * lsb) * (abs(vout_511 - 511 * lsb) < 4 * lsb) * (abs(vout_end - 64 * lsb) < 4 * lsb)
    echo "alive: VREFB at VREFIN, VOUT at codes 64, 511 and 64 again"
    wrdata step.dat v(vout) v(clk)
    echo "wrote step.dat"
  else
    echo "dead: VOUT is not at its code before each load and at the end"
  end
else
  echo "dead: VREFB is not at VREFIN"
end
.endc
.end
