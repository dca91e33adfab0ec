Runlad whole converter, written code sequence at transistor level
.include spice/runlad.spice
.include benches/code_drive.spice

* Supplies and reference
* Supplies ramp from 0 in 5 us, so the run starts from a known power-up state
VAVDD AVDD 0 PWL(0 0 5u {vdd})
VDVDD DVDD 0 PWL(0 0 5u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Code sequence in millivolts per code: 64 from reset, then one load every 1.5 us from 10 us
* A code is held 1.5 us, 2.5 times the slowest settling of the 64 to 511 step, and read in its last 0.1 us
VSEQ SEQ 0 PWL(0 0.064 9.95u 0.064 9.950001u 0.511 11.45u 0.511 11.450001u 0.255 12.95u 0.255 12.950001u 0.256
+ 14.45u 0.256 14.450001u 0.128 15.95u 0.128 15.950001u 0.065 17.45u 0.065 17.450001u 0.066 18.95u 0.066 18.950001u 0.068
+ 20.45u 0.068 20.450001u 0.072 21.95u 0.072 21.950001u 0.080 23.45u 0.080 23.450001u 0.096)

* Code lines
XCODE SEQ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 code_drive

* Load strobe and clock, pulsed only at the loads
VLOAD LOADS 0 PULSE(0 {dvdd} 9.99u 100p 100p 20n 1.5u)
VCLK CLKS 0 PULSE(0 {dvdd} 10u 100p 100p 5n 1.5u)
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

* Give every node 1 Tohm to ground, because a load edge stopped with "timestep too small" at typical without it
.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vout) v(vrefin) v(xdut.xanalog.vrefb)
tran 10n 24.95u uic

* Show the converter alive at code 64 before the first load
meas tran vrefb_64 avg v(xdut.xanalog.vrefb) from=9.8u to=9.9u
meas tran vout_64 avg v(vout) from=9.8u to=9.9u
meas tran vrefin_64 avg v(vrefin) from=9.8u to=9.9u
let lsb = vrefin_64 / 512
if abs(vrefb_64 - vrefin_64) < lsb
  if abs(vout_64 - 64 * lsb) < 4 * lsb
    echo "alive: VREFB and VOUT at code 64"
    let worst = abs(vout_64 - 64 * lsb) / lsb
    let index = 1
    foreach code 511 255 256 128 65 66 68 72 80 96
      let t_stop = 9.95u + 1.5u * index
      let t_start = t_stop - 0.1u
      meas tran vout_code avg v(vout) from=$&t_start to=$&t_stop
      let error = abs(vout_code - $code * lsb) / lsb
      echo "code $code: error $&error LSB"
      if error > worst
        let worst = error
      end
      let index = index + 1
    end
    let error_lsb = worst
    print error_lsb
  else
    echo "dead: VOUT $&vout_64 V is not at code 64"
  end
else
  echo "dead: VREFB $&vrefb_64 V is not at VREFIN"
end
.endc
.end
