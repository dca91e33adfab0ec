Runlad output buffer offset at code 256
.include spice/runlad.spice
.include benches/code_drive.spice

* Supplies: DC values for the operating point, ramps for the power-up that seeds it
VAVDD AVDD 0 DC {vdd} PWL(0 0 5u {vdd})
VDVDD DVDD 0 DC {dvdd} PWL(0 0 5u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Code 256 on the switch lines
VSEQ SEQ 0 0.256
XLINES SEQ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5 line_drive

* Converter without its decoder
XDUT THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VREFIN VOUT AVDD DVDD 0 runlad_analog
CL VOUT 0 10p

.option method=gear
.control
* Seed the operating point from a power-up transient
* Newton from zero cannot settle the level-shifter latches, so the last transient point is given as nodesets
tran 20n 12u uic
wrnodev powerup.ic
shell tclsh $ROOT/benches/seed_nodeset.tcl run.sp powerup.ic seeded.sp
source seeded.sp
op

* Show the converter alive, then print the offset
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
