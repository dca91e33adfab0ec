Runlad output buffer offset at code 256
.include spice/runlad.spice
.include benches/code_sweep.spice

* Supplies and reference
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Code 256 on the switch lines (code_sweep.spice), step 256 of the sweep,
* first with the latch presets on
VSEQ SEQ 0 0.255875

* Converter without its decoder
XDUT THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VREFIN VOUT AVDD DVDD 0 runlad_analog
CL VOUT 0 10p

.option method=gear
.control
* The operating point, first with the latches held by the presets, then,
* from those node voltages as nodesets, with the presets off
* Newton from zero cannot set the level-shifter latches on its own
op
wrnodev held.ic
shell tclsh $ROOT/benches/seed_nodeset.tcl run.sp held.ic seeded.sp 0.256
source seeded.sp
op

* Show the converter alive, then print the offset
let lsb = v(vrefin) / 512
let held = v(preset_on)
if held ne 0
  echo "dead: a preset is still on"
else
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
end
.endc
.end
