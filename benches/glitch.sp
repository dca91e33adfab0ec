Runlad midscale glitch, codes 255 to 256 and back
.include spice/runlad.spice
.include benches/code_drive.spice

* Supplies and reference
* Supplies ramp from 0 in 5 us, so the run starts from a known power-up state
VAVDD AVDD 0 PWL(0 0 5u {vdd})
VDVDD DVDD 0 PWL(0 0 5u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Code 64 from reset, then 255 at 11 us, 256 at 15 us and 255 at 19 us
VSEQ SEQ 0 PWL(0 0.064 10.95u 0.064 10.950001u 0.255 14.95u 0.255 14.950001u 0.256 18.95u 0.256 18.950001u 0.255)
XCODE SEQ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 code_drive

* Load strobe and clock, pulsed only at the loads
VLOAD LOADS 0 PULSE(0 {dvdd} 10.99u 100p 100p 20n 4u)
VCLK CLKS 0 PULSE(0 {dvdd} 11u 100p 100p 5n 4u)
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

* Reference output buffer, an ideal 1 LSB step through the ladder's 2.5 kohm
* Split the step over the seven legs that switch at midscale, half on LEG_T3 and a twelfth on each bit
* leg, each taken as its end crosses VREFB/2. Through 2.5 kohm and the buffer this is one step launched
* at the mean of the thermometer leg's and the bit legs' crossings, so latency is not counted as glitch.
* TRACK keeps the step at code 255 until the load of code 255 has passed.
.func crossed(leg, rail) {0.5 + 0.5 * tanh((leg - 0.5 * rail) / 0.02)}
VTRACK TRACK 0 PWL(0 0 14u 0 14.0001u 1)
BSTEP STEP 0 V = {vrefin / 512} * (255 + v(track) * (0.5 * crossed(v(xdut.xanalog.xcore.leg_t3), v(xdut.xanalog.vrefb))
+ + (6 - crossed(v(xdut.xanalog.xcore.leg_b0), v(xdut.xanalog.vrefb)) - crossed(v(xdut.xanalog.xcore.leg_b1), v(xdut.xanalog.vrefb))
+ - crossed(v(xdut.xanalog.xcore.leg_b2), v(xdut.xanalog.vrefb)) - crossed(v(xdut.xanalog.xcore.leg_b3), v(xdut.xanalog.vrefb))
+ - crossed(v(xdut.xanalog.xcore.leg_b4), v(xdut.xanalog.vrefb)) - crossed(v(xdut.xanalog.xcore.leg_b5), v(xdut.xanalog.vrefb))) / 12))
RSTEP STEP REFIN 2.5k
XREFBIAS IB_REF_UNUSED IB_OUT_REF AVDD 0 bias
CREFBIAS IB_REF_UNUSED 0 1p
XREFBUF REFIN REFOUT REFOUT IB_OUT_REF AVDD 0 outbuf
CLREF REFOUT 0 10p

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(refout) v(clk) v(vrefin) v(xdut.xanalog.vrefb) v(step) v(xdut.xanalog.xcore.leg_t3)
save v(xdut.xanalog.xcore.leg_b0) v(xdut.xanalog.xcore.leg_b1) v(xdut.xanalog.xcore.leg_b2) v(xdut.xanalog.xcore.leg_b3)
save v(xdut.xanalog.xcore.leg_b4) v(xdut.xanalog.xcore.leg_b5)
tran 5n 21.5u uic

* Show the converter alive at code 255 before the midscale step
meas tran vrefb_255 avg v(xdut.xanalog.vrefb) from=14.8u to=14.9u
meas tran vout_255 avg v(vout) from=14.8u to=14.9u
meas tran vrefin_255 avg v(vrefin) from=14.8u to=14.9u
let lsb = vrefin_255 / 512
if abs(vrefb_255 - vrefin_255) < lsb
  if abs(vout_255 - 255 * lsb) < 4 * lsb
    echo "alive: VREFB and VOUT at code 255"
    wrdata glitch.dat v(vout) v(refout) v(clk) v(xdut.xanalog.vrefb) v(vrefin) v(step) v(xdut.xanalog.xcore.leg_t3) v(xdut.xanalog.xcore.leg_b0) v(xdut.xanalog.xcore.leg_b1) v(xdut.xanalog.xcore.leg_b2) v(xdut.xanalog.xcore.leg_b3) v(xdut.xanalog.xcore.leg_b4) v(xdut.xanalog.xcore.leg_b5)
    echo "wrote glitch.dat"
  else
    echo "dead: VOUT is not at code 255"
  end
else
  echo "dead: VREFB is not at VREFIN"
end
.endc
.end
