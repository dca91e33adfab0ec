Runlad output buffer offset at code 256
.include spice/runlad.spice
.include benches/code_drive.spice

* Supplies and reference
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Code 256 on the switch lines
VSEQ SEQ 0 0.256
XLINES SEQ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5 line_drive

* Converter without its decoder
XDUT THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VREFIN VOUT AVDD DVDD 0 runlad_analog
CL VOUT 0 10p

.control
op
let lsb = v(vrefin) / 512
if abs(v(xdut.vrefb) - v(vrefin)) < lsb
  if abs(v(xdut.vlad) - 256 * lsb) < 4 * lsb
    echo "alive: VREFB and VLAD at code 256"
    let offset_mv = 1000 * (v(vout) - v(xdut.vlad))
    print offset_mv
  else
    echo "dead: VLAD is not at code 256"
  end
else
  echo "dead: VREFB is not at VREFIN"
end
.endc
.end
