Runlad model characterisation, DC levels at the weight and check codes
* The model bench adds the corner's header and the cells after this title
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
.control
* Visit the 56 segment-weight codes, then the 32 check codes
* Twelve points a step below 0 C, else eight, as the linearity bench takes them
let per_step = 8
if $temp < 0
  let per_step = 12
end
let ramp = (per_step - 1) / per_step
alter vramp_end dc = $&ramp
alter vorder dc = 2
let steps = 88
let first = -0.001 / per_step
let increment = 0.001 / per_step
let last = 0.001 * (steps - 1)
dc VSEQ $&first $&last $&increment
set record = points.dat
.endc

.include benches/measured_points.inc

.control
* Write VOUT at the measured points
set sweep_plot = $curplot
let vout_at = vector(steps)
let s = 0
while s lt steps
  let vout_at[s] = v(vout)[per_step * s + 1]
  let s = s + 1
end
setplot new
let code = {$sweep_plot}.code_at
let vout = {$sweep_plot}.vout_at
setscale code
set wr_singlescale
set wr_vecnames
wrdata outputs.dat vout
echo "wrote outputs.dat"
.endc
.end
