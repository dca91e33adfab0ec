Runlad supply current over the worst-case code set
.include spice/runlad.spice
.include benches/code_drive.spice

* Supplies and reference
* Supplies ramp from 0 in 5 us, so the run starts from a known power-up state
VAVDD AVDD 0 PWL(0 0 5u {vdd})
VDVDD DVDD 0 PWL(0 0 5u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Codes 64 J + B, J from 1 to 7 and B from the set below, one every 1.3 us from 12 us
.func slot(t) {max(0, floor((t - 11.95e-6) / 1.3e-6))}
.func group(k) {floor(k / 6)}
.func member(k) {k - 6 * floor(k / 6)}
.func bset(m) {m < 0.5 ? 0 : m < 1.5 ? 21 : m < 2.5 ? 31 : m < 3.5 ? 32 : m < 4.5 ? 43 : 63}
BSEQ SEQ 0 V = 0.001 * (64 * (group(slot(time)) + 1) + bset(member(slot(time))))
XCODE SEQ CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 code_drive

* Load strobe and clock, pulsed only at the loads
VLOAD LOADS 0 PULSE(0 {dvdd} 11.99u 100p 100p 20n 1.3u)
VCLK CLKS 0 PULSE(0 {dvdd} 12u 100p 100p 5n 1.3u)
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
save v(vout) v(vrefin) v(xdut.xanalog.vrefb) i(vavdd) i(vdvdd)
tran 10n 66.6u uic

* Show the converter alive at code 64 before the first load
meas tran vrefb_64 avg v(xdut.xanalog.vrefb) from=11.8u to=11.9u
meas tran vout_64 avg v(vout) from=11.8u to=11.9u
meas tran vrefin_64 avg v(vrefin) from=11.8u to=11.9u
let lsb = vrefin_64 / 512
if abs(vrefb_64 - vrefin_64) < lsb
  if abs(vout_64 - 64 * lsb) < 4 * lsb
    echo "alive: VREFB and VOUT at code 64"

* Average each code's current over the last 1 us of its slot
    let drawn = -(i(vavdd) + i(vdvdd))
    let worst = 0
    let slot = 0
    foreach group 1 2 3 4 5 6 7
      foreach member 0 21 31 32 43 63
        let t_stop = 11.95u + 1.3u * (slot + 1)
        let t_start = t_stop - 1u
        meas tran idd_code avg drawn from=$&t_start to=$&t_stop
        let code = 64 * $group + $member
        echo "code $&code: $&idd_code A"
        if idd_code > worst
          let worst = idd_code
        end
        let slot = slot + 1
      end
    end
    let idd_ma = worst * 1000
    print idd_ma
  else
    echo "dead: VOUT is not at code 64"
  end
else
  echo "dead: VREFB is not at VREFIN"
end
.endc
.end
