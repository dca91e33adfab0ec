Runlad supply current over the worst-case code set
.include spice/runlad.spice
.include benches/code_sweep.spice

* Codes 64 J + B, J from 1 to 7 and B from the set below, one a step
.func bset(m) {m < 0.5 ? 0 : m < 1.5 ? 21 : m < 2.5 ? 31 : m < 3.5 ? 32 : m < 4.5 ? 43 : 63}
.func listed_code(s) {64 * (floor(s / 6) + 1) + bset(s - 6 * floor(s / 6))}

* Supplies and reference
* The DC sweep takes the supplies' DC values; the transient ramps them from 0 in 5 us
VAVDD AVDD 0 DC {vdd} PWL(0 0 5u {vdd})
VDVDD DVDD 0 DC {dvdd} PWL(0 0 5u {dvdd})
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Sweep node, 1 mV per step
VSEQ SEQ 0 0

* Converter, its switch lines driven from the code sweep, and its load
XDUT THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VREFIN VOUT AVDD DVDD 0 runlad_analog
CL VOUT 0 10p

* Decoder held in reset with its clock stopped, so its static current is counted
XDEC CLK 0 RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8
+ DT0 DT1 DT2 DT3 DT4 DT5 DT6 DB0 DB1 DB2 DB3 DB4 DB5 DVDD 0 decoder
VCLK CLK 0 0
RRST RST_N 0 1k
RCODE0 CODE0 0 1k
RCODE1 CODE1 0 1k
RCODE2 CODE2 0 1k
RCODE3 CODE3 0 1k
RCODE4 CODE4 0 1k
RCODE5 CODE5 0 1k
RCODE6 CODE6 0 1k
RCODE7 CODE7 0 1k
RCODE8 CODE8 0 1k

.options method=gear
.save v(seq) v(code) v(preset_on) v(vrefin) v(vout) v(xdut.vlad) v(xdut.vrefb) i(vavdd) i(vdvdd)
.save v(xdut.xcore.leg_t0) v(xdut.xcore.leg_t1) v(xdut.xcore.leg_t2) v(xdut.xcore.leg_t3) v(xdut.xcore.leg_t4) v(xdut.xcore.leg_t5) v(xdut.xcore.leg_t6)
.save v(xdut.xcore.leg_b0) v(xdut.xcore.leg_b1) v(xdut.xcore.leg_b2) v(xdut.xcore.leg_b3) v(xdut.xcore.leg_b4) v(xdut.xcore.leg_b5)
.save v(state_xt0) v(state_xt1) v(state_xt2) v(state_xt3) v(state_xt4) v(state_xt5) v(state_xt6)
.save v(state_xb0) v(state_xb1) v(state_xb2) v(state_xb3) v(state_xb4) v(state_xb5)

.control
* Visit the 42 codes by DC operating points with the latch presets, as the linearity bench does
let per_step = 8
if $temp < 0
  let per_step = 12
end
let ramp = (per_step - 1) / per_step
alter vramp_end dc = $&ramp
alter vorder dc = 2
let steps = 42
let first = -0.001 / per_step
let increment = 0.001 / per_step
let last = 0.001 * (steps - 1)
dc VSEQ $&first $&last $&increment

* Take each step's last point, where the presets carry no current
let points = length(v(seq))
let lsb = v(vrefin)[0] / 512
let drawn = -(i(vavdd) + i(vdvdd))
let dead = 0
if points ne per_step * (steps - 1) + 2
  echo "dead: the sweep stopped early"
  let dead = 1
end
let worst = 0
let worst_step = -1
let code_at = vector(steps)
let idd_at = vector(steps)
let s = 0
while (s lt steps) & (dead eq 0)
  let p = per_step * s + 1
  let code_p = v(code)[p]
  let vrefb_p = v(xdut.vrefb)[p]
  let idd_p = drawn[p]
  if abs(v(preset_on)[p]) gt 0
    echo "dead: a preset was still on at code $&code_p"
    let dead = 1
  end
  if abs(vrefb_p - v(vrefin)[p]) gt lsb
    echo "dead: VREFB is not within 1 LSB of VREFIN at code $&code_p"
    let dead = 1
  end
  if (abs(v(xdut.vlad)[p] - code_p * lsb) gt 4 * lsb) + (abs(v(vout)[p] - v(xdut.vlad)[p]) gt 4 * lsb)
    echo "dead: VLAD or VOUT is off code $&code_p"
    let dead = 1
  end

* Each leg end on its rail: VREFB when up, VSS when down
  let rail_error = 0
  foreach leg t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5
    let up = v(state_x$leg)[p]
    let end_v = v(xdut.xcore.leg_$leg)[p]
    let rail_error = max(rail_error, up * abs(vrefb_p - end_v) + (1 - up) * abs(end_v))
  end
  if rail_error gt 5e-3
    echo "dead: a leg end is not on its rail at code $&code_p, a latch is left half-way"
    let dead = 1
  end
  echo "code $&code_p: $&idd_p A"
  let code_at[s] = code_p
  let idd_at[s] = idd_p
  if idd_p gt worst
    let worst = idd_p
    let worst_step = s
  end
  let s = s + 1
end

* Confirm the current at the worst code in one transient from power-up
if dead eq 0
  set sweep_plot = $curplot
  setplot new
  let code = {$sweep_plot}.code_at
  let idd = {$sweep_plot}.idd_at
  setscale code
  set wr_singlescale
  set wr_vecnames
  wrdata currents.dat idd
  setplot $sweep_plot
  let worst_code = v(code)[per_step * worst_step + 1]
  let idd_dc_ma = worst * 1000
  echo "worst code $&worst_code by DC, $&idd_dc_ma mA"
  let held = 0.001 * worst_step
  alter vseq dc = $&held

* Keep the DC figures as variables, since the transient starts a plot of its own
  set worst_code = $&worst_code
  set idd_dc_ma = $&idd_dc_ma
  alter vramp_end dc = 0.875
  tran 10n 12u uic
  meas tran vrefb_end avg v(xdut.vrefb) from=11u to=12u
  meas tran vrefin_end avg v(vrefin) from=11u to=12u
  meas tran vout_end avg v(vout) from=11u to=12u
  let lsb = vrefin_end / 512
  if abs(vrefb_end - vrefin_end) < lsb
    if abs(vout_end - $worst_code * lsb) < 4 * lsb
      echo "alive: VREFB and VOUT at code $worst_code"
      let drawn = -(i(vavdd) + i(vdvdd))
      meas tran idd_tran avg drawn from=11u to=12u
      let idd_dc_ma = $idd_dc_ma
      let idd_ma = idd_tran * 1000
      print idd_dc_ma
      print idd_ma
    else
      echo "dead: VOUT is not at code $worst_code in the transient"
    end
  else
    echo "dead: VREFB is not at VREFIN in the transient"
  end
end
.endc
.end
