Runlad ladder linearity, DC sweep of all 512 codes against the segment weights
.include spice/runlad.spice
.include benches/code_sweep.spice

* Supplies and reference
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Sweep node, 1 mV per step; the first point holds code 0 with its presets on
VSEQ SEQ 0 0

* Converter without its decoder, the output buffer loading the ladder
XDUT THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VREFIN VOUT AVDD DVDD 0 runlad_analog
CL VOUT 0 10p

.options method=gear
.include benches/segment_weights.inc

.control
* Sweep all 512 codes in Gray order
alter vorder dc = 0
let steps = 512
let last = 0.001 * (steps - 1)
dc VSEQ $&first $&last $&increment
set record = sweep.dat
.endc

.include benches/measured_points.inc
.end
