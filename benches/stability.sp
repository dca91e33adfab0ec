Runlad buffer stability, loops broken in place by Tian's method
.include benches/code_sweep_loops.spice

* Supplies and reference
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Switch lines from the bench (code_sweep_loops.spice), 1 mV per sweep step
VSEQ SEQ 0 0

* Converter wired as in runlad_analog, with a probe in each loop
XBIAS IB_REF IB_OUT AVDD 0 bias
XREFBUF VREFIN VREFB REFDRIVE IB_REF AVDD 0 refbuf
VPREF REFDRIVE VREFB DC 0 AC 0
IPREF 0 REFDRIVE DC 0 AC 0
XCORE THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VLAD VREFB AVDD DVDD 0 runlad_core
XCVLAD VLAD 0 cparasitic C=60f ; VLAD route to the output buffer, about 300 um
XOUTBUF VLAD VOUT OUTDRIVE IB_OUT AVDD 0 outbuf
VPOUT OUTDRIVE VOUT DC 0 AC 0
IPOUT 0 OUTDRIVE DC 0 AC 0
CL VOUT 0 10p

.option method=gear
.control
set refbuf_worst = 1000
set outbuf_worst = 1000
set failures = 0
* Sweep steps of codes 0, 64, 65, 128, 192, 235, 256, 277, 320, 384, 448 and 511
* The steps follow the sweep's Gray order, so each code is checked on v(code)
set codes = ( 0 64 65 128 192 235 256 277 320 384 448 511 )
let index = 0
foreach step 0 127 126 128 255 205 256 281 383 384 511 469
  let index = index + 1
  set wanted = $codes[$&index]

* Each code's operating point: first with its latches held by the presets,
* then, from those node voltages as nodesets, with the presets off
* Newton from zero cannot set the level-shifter latches on its own
  let held = ($step - 0.125) / 1000
  let free = $step / 1000
* Deselect the transient operating point after each source (zero times; the
* first three flags keep Newton, gmin and source stepping on), because on a
* circuit whose op fails it can run for most of an hour, and no good run needs it
  shell tclsh $ROOT/benches/seed_nodeset.tcl run.sp - plain.sp $&held
  source plain.sp
  optran 1 1 1 0 0 0
  op
  wrnodev held.ic
  shell tclsh $ROOT/benches/seed_nodeset.tcl run.sp held.ic seeded.sp $&free
  source seeded.sp
  optran 1 1 1 0 0 0
  op

* Read the point, with a failed op left reading as dead
* A failed op makes no plot, so these presets in const are then what is read
  let code_now = -1
  let ref_error = 1000
  let out_error = 1000
  let preset_now = 1
  let code_now = v(code)
  let lsb = v(vrefin) / 512
  let ref_error = abs(v(vrefb) - v(vrefin)) / lsb
  let out_error = abs(v(vlad) - code_now * lsb) / lsb
  let preset_now = v(preset_on)
  set code = "$&code_now"
  let dead = (ref_error gt 1) + (out_error gt 4) + (preset_now ne 0) + (code_now ne $wanted)
  if dead > 0
    echo "dead at code $code, meant to be $wanted: VREFB off by $&ref_error LSB, VLAD off by $&out_error LSB"
    let count = $failures + 1
    set failures = "$&count"
    break
  end

* Reference buffer over 0, 64 ... 448, 511, 235 and 277, output buffer over 64, 65, 128 ... 448 and 511
* Loop 1 is the reference buffer, loop 2 the output buffer
  set loops = ( 1 2 )
  if $code eq 0
    set loops = ( 1 )
  end
  if $code eq 65
    set loops = ( 2 )
  end
  if $code eq 235
    set loops = ( 1 )
  end
  if $code eq 277
    set loops = ( 1 )
  end
  foreach loop $loops
    if $loop eq 1
      set name = refbuf
      set probe_v = vpref
      set probe_i = ipref
      set node = refdrive
    else
      set name = outbuf
      set probe_v = vpout
      set probe_i = ipout
      set node = outdrive
    end

* Inject a voltage, then a current, at the amplifier output
    alter $probe_v acmag = 1
    ac dec 20 1 1g
    set first = $curplot
    let v1 = v($node)
    let i1 = i($probe_v)
    alter $probe_v acmag = 0
    alter $probe_i acmag = 1
    ac dec 20 1 1g
    alter $probe_i acmag = 0
    let v2 = v($node)
    let i2 = i($probe_v)
    let d = 2 * ({$first}.i1 * v2 - {$first}.v1 * i2) + {$first}.v1 + i2
    let return_ratio = -1 / (1 - 1 / d)
    let gain = mag(return_ratio)
    let phase = cph(return_ratio) * 180 / pi
    let gain_db = 20 * log10(gain[0])
    let phase_dc = phase[0]

* Preset both measures, because a failed meas leaves them undefined and the check below would then be skipped
    let crossover = -1
    let phase_cross = 1000
    meas ac crossover when gain=1 fall=1
    meas ac phase_cross find phase at=crossover
    let margin = 180 + phase_cross
    echo "$name at code $code: loop gain $&gain_db dB, crossover $&crossover Hz, margin $&margin deg"
    let loop_gain_db = 20 * log10(gain)
    let loop_phase_deg = phase
    set wr_singlescale
    set wr_vecnames
    wrdata loop_{$name}_{$code}.dat loop_gain_db loop_phase_deg

* Reject a missing crossover, a low loop gain, positive feedback or a wrapped phase
    let bad = (crossover le 0) + (gain_db lt 60) + (abs(phase_dc) gt 90) + (margin lt 0) + (margin gt 180)
    if bad > 0
      echo "$name at code $code: no valid margin"
      let count = $failures + 1
      set failures = "$&count"
    end
    if $loop eq 1
      if margin < $refbuf_worst
        set refbuf_worst = "$&margin"
      end
    else
      if margin < $outbuf_worst
        set outbuf_worst = "$&margin"
      end
    end
  end

* Leave the code loop at the first loop without a valid margin, since the bench then prints no figure
  if $failures ne 0
    break
  end
  destroy all
end
if $failures eq 0
  let refbuf_pm_deg = $refbuf_worst
  let outbuf_pm_deg = $outbuf_worst
  print refbuf_pm_deg
  print outbuf_pm_deg
else
  echo "stability bench failed in $failures cases"
end
.endc
.end
