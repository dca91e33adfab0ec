Runlad ladder linearity, DC sweep of all 512 codes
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
* Sweep the codes, eight points a step, twelve below 0 C
* A DC sweep can't clock the decoder, so code_sweep.spice drives the switch
* lines. The last point of each step, with the presets off, is the code's.
* At -40 C eight points let Newton fall back to gmin stepping at half the steps.
save v(seq) v(code) v(preset_on) v(vrefin) v(vout) v(xdut.vlad) v(xdut.vrefb)
let temp_c = @rref[temp]
let per_step = 8
if temp_c lt 0
  let per_step = 12
end
let ramp = (per_step - 1) / per_step
alter vramp_end dc = $&ramp
let first = -0.001 / per_step
let increment = 0.001 / per_step
dc VSEQ $&first 0.511 $&increment

* Pick the measured points
let points = length(v(seq))
let steps = 512
let code_at = vector(steps)
let vlad_at = vector(steps)
let vrefb_at = vector(steps)
let lsb = v(vrefin)[0] / 512
let preset_left = 0
let out_error = 0
let level_error = 0
let s = 0
while s lt steps
  let p = per_step * s + 1
  let code_at[s] = v(code)[p]
  let vlad_at[s] = v(xdut.vlad)[p]
  if v(code)[p] ge 64
    let out_error = max(out_error, abs(v(vout)[p] - v(xdut.vlad)[p]))
  end
  if v(code)[p] eq 16
    let level_error = max(level_error, abs(v(xdut.vlad)[p] - 16 * lsb))
  end
  if v(code)[p] eq 511
    let level_error = max(level_error, abs(v(xdut.vlad)[p] - 511 * lsb))
  end
  let vrefb_at[s] = v(xdut.vrefb)[p]
  let preset_left = preset_left + abs(v(preset_on)[p])
  let s = s + 1
end

* Show VREFB within 1 LSB of VREFIN at every code, VLAD within 4 LSB of codes
* 16 and 511, and VOUT within 4 LSB of VLAD from code 64
let ref_error = vecmax(abs(vrefb_at - v(vrefin)[0]))
if points ne per_step * (steps - 1) + 2
  echo "dead: the sweep stopped early"
else
  if preset_left gt 0
    echo "dead: a preset was still on at a measured point"
  else
    if ref_error gt lsb
      echo "dead: VREFB is not within 1 LSB of VREFIN"
    else
      if (out_error gt 4 * lsb) + (level_error gt 4 * lsb)
        echo "dead: VLAD is off its end points or VOUT does not follow it"
      else
        echo "alive: VREFB and VOUT at every code"
        setplot new
        let code = dc1.code_at
        let vlad = dc1.vlad_at
        setscale code
        set wr_singlescale
        set wr_vecnames
        wrdata linearity.dat vlad
        echo "wrote linearity.dat"
      end
    end
  end
end
.endc
.end
