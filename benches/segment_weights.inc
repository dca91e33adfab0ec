* Segment-weight sweep
* Included by the linearity benches, whose converter is XDUT, a runlad_analog

.control
* Visit the 56 segment-weight codes, twelve points a step below 0 C, else eight
* A DC sweep can't clock the decoder, so code_sweep.spice drives the switch
* lines. At -40 C eight points let Newton fall back to gmin stepping, while at
* 27 C and 125 C eight give the same measured points as twelve.
let per_step = 8
if $temp < 0
  let per_step = 12
end
let ramp = (per_step - 1) / per_step
alter vramp_end dc = $&ramp
alter vorder dc = 1
let steps = 56
let first = -0.001 / per_step
let increment = 0.001 / per_step
let last = 0.001 * (steps - 1)
dc VSEQ $&first $&last $&increment
set record = weights.dat
.endc

.include benches/measured_points.inc
