Runlad ladder linearity, DC sweep of codes 16 to 511
.include spice/runlad.spice
.include benches/code_drive.spice

* Supplies and reference
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Switch lines from the bench, 1 mV per code
VSEQ SEQ 0 0.256
XLINES SEQ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5 line_drive

* Converter without its decoder, the output buffer loading the ladder
XDUT THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VREFIN VOUT AVDD DVDD 0 runlad_analog
CL VOUT 0 10p

.control
set wr_singlescale
set wr_vecnames

* Show the converter alive at code 256
op
let lsb = v(vrefin) / 512
let ref_error = abs(v(xdut.vrefb) - v(vrefin))
let out_error = abs(v(xdut.vlad) - 256 * lsb)
if ref_error < lsb
  if out_error < 4 * lsb
    echo "alive: VREFB and VLAD at code 256"
    dc VSEQ 0.016 0.511 0.001
    let code = 1000 * v(seq)
    setscale code
    wrdata linearity.dat v(xdut.vlad)
    echo "wrote linearity.dat"
  else
    echo "dead: VLAD is not at code 256"
  end
else
  echo "dead: VREFB is not at VREFIN"
end
.endc
.end
