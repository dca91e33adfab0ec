* Measured points of a DC code sweep
* Included by the linearity benches after their sweep. The bench sets
* per_step, steps and the record's name (set record = NAME) first, and its
* converter is XDUT, a runlad_analog.

* Nodes that the checks and the record read
.save v(seq) v(code) v(preset_on) v(vrefin) v(vout) v(xdut.vlad) v(xdut.vrefb)
.save v(xdut.xcore.leg_t0) v(xdut.xcore.leg_t1) v(xdut.xcore.leg_t2) v(xdut.xcore.leg_t3) v(xdut.xcore.leg_t4) v(xdut.xcore.leg_t5) v(xdut.xcore.leg_t6)
.save v(xdut.xcore.leg_b0) v(xdut.xcore.leg_b1) v(xdut.xcore.leg_b2) v(xdut.xcore.leg_b3) v(xdut.xcore.leg_b4) v(xdut.xcore.leg_b5) v(xdut.xcore.leg_term)
.save v(state_xt0) v(state_xt1) v(state_xt2) v(state_xt3) v(state_xt4) v(state_xt5) v(state_xt6)
.save v(state_xb0) v(state_xb1) v(state_xb2) v(state_xb3) v(state_xb4) v(state_xb5)
.save @n.xdut.xrefbuf.xm6.nsg13_hv_pmos[ids] @n.xdut.xrefbuf.xm7.nsg13_hv_nmos[ids]

.control
* Pick the last point of each step
set sweep_plot = $curplot
let points = length(v(seq))
let code_at = vector(steps)
let vlad_at = vector(steps)
let iref_at = vector(steps)
let lsb = v(vrefin)[0] / 512

* The reference buffer's output current is the current that VREFB gives the ladder
let iref = @n.xdut.xrefbuf.xm6.nsg13_hv_pmos[ids] - @n.xdut.xrefbuf.xm7.nsg13_hv_nmos[ids]
let preset_left = 0
let ref_error = 0
* Far off until code 16 is seen, so a sweep without it counts as dead
let low_error = 1
let top_seen = 0
let top_vlad = 0
let base7 = 0
let bits7 = 0
let out_error = 0
let rail_error = 0
let s = 0
while s lt steps
  let p = per_step * s + 1
  let code_at[s] = v(code)[p]
  let vlad_at[s] = v(xdut.vlad)[p]
  let vrefb_p = v(xdut.vrefb)[p]
  let iref_at[s] = iref[p]
  let preset_left = preset_left + abs(v(preset_on)[p])
  let ref_error = max(ref_error, abs(vrefb_p - v(vrefin)[p]))
* End points of the fit: code 16, and code 511 where the sweep visits it;
* else code 511 is built from segment 7's weights as the measurement builds it
  let code_p = v(code)[p]
  let vlad_p = v(xdut.vlad)[p]
  if code_p eq 16
    let low_error = abs(vlad_p - 16 * lsb)
  end
  if code_p eq 511
    let top_seen = 1
    let top_vlad = vlad_p
  end
  if code_p eq 448
    let base7 = vlad_p
  end
  if (code_p eq 449) + (code_p eq 450) + (code_p eq 452) + (code_p eq 456) + (code_p eq 464) + (code_p eq 480)
    let bits7 = bits7 + vlad_p
  end
  if v(code)[p] ge 64
    let out_error = max(out_error, abs(v(vout)[p] - v(xdut.vlad)[p]))
  end

* Each leg end on its rail: VREFB when up, VSS when down
  foreach leg t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5
    let up = v(state_x$leg)[p]
    let end_v = v(xdut.xcore.leg_$leg)[p]
    let rail_error = max(rail_error, up * abs(vrefb_p - end_v) + (1 - up) * abs(end_v))
  end
  let rail_error = max(rail_error, abs(v(xdut.xcore.leg_term)[p]))
  let s = s + 1
end
if top_seen eq 0
  let top_vlad = bits7 - 5 * base7
end
let level_error = max(low_error, abs(top_vlad - 511 * lsb))
let rail_mv = 1000 * rail_error
echo "largest distance of a leg end from its rail: $&rail_mv mV"

* Show VREFB within 1 LSB of VREFIN, VLAD within 4 LSB of codes 16 and 511
* (the fit's end points; between them the figures judge the ladder), VOUT
* within 4 LSB of VLAD from code 64, and every leg end within 5 mV of its rail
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
        if rail_error gt 5e-3
          echo "dead: a leg end is not on its rail, a latch is left half-way"
        else
          echo "alive: VREFB, VLAD, VOUT and every leg end at each of $&steps codes"
          setplot new
          let code = {$sweep_plot}.code_at
          let vlad = {$sweep_plot}.vlad_at
          let iref = {$sweep_plot}.iref_at
          setscale code
          set wr_singlescale
          set wr_vecnames
          wrdata $record vlad iref
          echo "wrote $record"
          setplot $sweep_plot
        end
      end
    end
  end
end
.endc
