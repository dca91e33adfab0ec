* Runlad switch leg bench

* supplies and reference
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREF VREFSRC 0 1.2
RREF VREFSRC VREFB 1

* code lines through 1 kohm each, the bits opposite to the thermometer lines as at midscale
* Both sources sit at DVDD for the DC analyses, so every leg is up there
VCODE CODE 0 DC {dvdd} PULSE(0 {dvdd} 20n 100p 100p 80n 200n)
VCODEB CODEB 0 DC {dvdd} PULSE({dvdd} 0 20n 100p 100p 80n 200n)
RT0 CODE THERM0 1k
RT1 CODE THERM1 1k
RT2 CODE THERM2 1k
RT3 CODE THERM3 1k
RT4 CODE THERM4 1k
RT5 CODE THERM5 1k
RT6 CODE THERM6 1k
RB0 CODEB BIN0 1k
RB1 CODEB BIN1 1k
RB2 CODEB BIN2 1k
RB3 CODEB BIN3 1k
RB4 CODEB BIN4 1k
RB5 CODEB BIN5 1k

XSW THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ LEG_T0 LEG_T1 LEG_T2 LEG_T3 LEG_T4 LEG_T5 LEG_T6 LEG_B0 LEG_B1 LEG_B2 LEG_B3 LEG_B4 LEG_B5 LEG_TERM
+ VREFB AVDD DVDD 0 switch_array

* forced leg currents for on-resistance, all copies of IMASTER
IMASTER 0 FORCE DC 0
VMASTER FORCE 0 0
FT0 0 LEG_T0 VMASTER 1
FT1 0 LEG_T1 VMASTER 1
FT2 0 LEG_T2 VMASTER 1
FT3 0 LEG_T3 VMASTER 1
FT4 0 LEG_T4 VMASTER 1
FT5 0 LEG_T5 VMASTER 1
FT6 0 LEG_T6 VMASTER 1
FB0 0 LEG_B0 VMASTER 1
FB1 0 LEG_B1 VMASTER 1
FB2 0 LEG_B2 VMASTER 1
FB3 0 LEG_B3 VMASTER 1
FB4 0 LEG_B4 VMASTER 1
FB5 0 LEG_B5 VMASTER 1
FTERM 0 LEG_TERM VMASTER 1

* ladder load, one rppd unit is about 10 kohm
VLT0 LEG_T0 LAD_T0 0
VLT1 LEG_T1 LAD_T1 0
VLT2 LEG_T2 LAD_T2 0
VLT3 LEG_T3 LAD_T3 0
VLT4 LEG_T4 LAD_T4 0
VLT5 LEG_T5 LAD_T5 0
VLT6 LEG_T6 LAD_T6 0
VLB0 LEG_B0 LAD_B0 0
VLB1 LEG_B1 LAD_B1 0
VLB2 LEG_B2 LAD_B2 0
VLB3 LEG_B3 LAD_B3 0
VLB4 LEG_B4 LAD_B4 0
VLB5 LEG_B5 LAD_B5 0
VLTERM LEG_TERM LAD_TERM 0
.subckt unit2 A B VSS
XR1 A MID VSS rppd w=2.5e-6 l=96e-6 b=0
XR2 MID B VSS rppd w=2.5e-6 l=96e-6 b=0
.ends unit2
XLT0 LAD_T0 VLAD 0 unit2
XLT1 LAD_T1 VLAD 0 unit2
XLT2 LAD_T2 VLAD 0 unit2
XLT3 LAD_T3 VLAD 0 unit2
XLT4 LAD_T4 VLAD 0 unit2
XLT5 LAD_T5 VLAD 0 unit2
XLT6 LAD_T6 VLAD 0 unit2
XLTERM LAD_TERM N0 0 unit2
XLB0 LAD_B0 N0 0 unit2
XLB1 LAD_B1 N1 0 unit2
XLB2 LAD_B2 N2 0 unit2
XLB3 LAD_B3 N3 0 unit2
XLB4 LAD_B4 N4 0 unit2
XLB5 LAD_B5 N5 0 unit2
XR01 N0 N1 0 rppd w=2.5e-6 l=96e-6 b=0
XR12 N1 N2 0 rppd w=2.5e-6 l=96e-6 b=0
XR23 N2 N3 0 rppd w=2.5e-6 l=96e-6 b=0
XR34 N3 N4 0 rppd w=2.5e-6 l=96e-6 b=0
XR45 N4 N5 0 rppd w=2.5e-6 l=96e-6 b=0
XR5L N5 VLAD 0 rppd w=2.5e-6 l=96e-6 b=0
XCLAD VLAD 0 cparasitic C=100f

* Wire loads of the array, estimated, since this bench runs it from its schematic
XCDVOK xsw.dvok 0 cparasitic C=100f ; DVOK runs past all 14 legs
XCVREFB VREFB 0 cparasitic C=200f ; VREFB rail along the array
XCT0 LEG_T0 0 cparasitic C=20f ; leg wire to the ladder
XCT1 LEG_T1 0 cparasitic C=20f ; leg wire to the ladder
XCT2 LEG_T2 0 cparasitic C=20f ; leg wire to the ladder
XCT3 LEG_T3 0 cparasitic C=20f ; leg wire to the ladder
XCT4 LEG_T4 0 cparasitic C=20f ; leg wire to the ladder
XCT5 LEG_T5 0 cparasitic C=20f ; leg wire to the ladder
XCT6 LEG_T6 0 cparasitic C=20f ; leg wire to the ladder
XCB0 LEG_B0 0 cparasitic C=20f ; leg wire to the ladder
XCB1 LEG_B1 0 cparasitic C=20f ; leg wire to the ladder
XCB2 LEG_B2 0 cparasitic C=20f ; leg wire to the ladder
XCB3 LEG_B3 0 cparasitic C=20f ; leg wire to the ladder
XCB4 LEG_B4 0 cparasitic C=20f ; leg wire to the ladder
XCB5 LEG_B5 0 cparasitic C=20f ; leg wire to the ladder
XCTERM LEG_TERM 0 cparasitic C=20f ; leg wire to the ladder

* Latch pins for the operating points, released in the transient
* The DC analyses and the transient's own operating point take each leg's state from its code source
VPIN PIN 0 DC 1 PWL(0 1 1p 0)
BPIN_t0_S xsw.xt0.shift 0 I = 0.1 * v(pin) * (v(xsw.xt0.shift) - v(avdd) * v(code) / {dvdd})
BPIN_t0_SB xsw.xt0.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xt0.shift_b) - v(avdd) * (1 - v(code) / {dvdd}))
BPIN_t1_S xsw.xt1.shift 0 I = 0.1 * v(pin) * (v(xsw.xt1.shift) - v(avdd) * v(code) / {dvdd})
BPIN_t1_SB xsw.xt1.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xt1.shift_b) - v(avdd) * (1 - v(code) / {dvdd}))
BPIN_t2_S xsw.xt2.shift 0 I = 0.1 * v(pin) * (v(xsw.xt2.shift) - v(avdd) * v(code) / {dvdd})
BPIN_t2_SB xsw.xt2.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xt2.shift_b) - v(avdd) * (1 - v(code) / {dvdd}))
BPIN_t3_S xsw.xt3.shift 0 I = 0.1 * v(pin) * (v(xsw.xt3.shift) - v(avdd) * v(code) / {dvdd})
BPIN_t3_SB xsw.xt3.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xt3.shift_b) - v(avdd) * (1 - v(code) / {dvdd}))
BPIN_t4_S xsw.xt4.shift 0 I = 0.1 * v(pin) * (v(xsw.xt4.shift) - v(avdd) * v(code) / {dvdd})
BPIN_t4_SB xsw.xt4.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xt4.shift_b) - v(avdd) * (1 - v(code) / {dvdd}))
BPIN_t5_S xsw.xt5.shift 0 I = 0.1 * v(pin) * (v(xsw.xt5.shift) - v(avdd) * v(code) / {dvdd})
BPIN_t5_SB xsw.xt5.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xt5.shift_b) - v(avdd) * (1 - v(code) / {dvdd}))
BPIN_t6_S xsw.xt6.shift 0 I = 0.1 * v(pin) * (v(xsw.xt6.shift) - v(avdd) * v(code) / {dvdd})
BPIN_t6_SB xsw.xt6.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xt6.shift_b) - v(avdd) * (1 - v(code) / {dvdd}))
BPIN_b0_S xsw.xb0.shift 0 I = 0.1 * v(pin) * (v(xsw.xb0.shift) - v(avdd) * v(codeb) / {dvdd})
BPIN_b0_SB xsw.xb0.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xb0.shift_b) - v(avdd) * (1 - v(codeb) / {dvdd}))
BPIN_b1_S xsw.xb1.shift 0 I = 0.1 * v(pin) * (v(xsw.xb1.shift) - v(avdd) * v(codeb) / {dvdd})
BPIN_b1_SB xsw.xb1.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xb1.shift_b) - v(avdd) * (1 - v(codeb) / {dvdd}))
BPIN_b2_S xsw.xb2.shift 0 I = 0.1 * v(pin) * (v(xsw.xb2.shift) - v(avdd) * v(codeb) / {dvdd})
BPIN_b2_SB xsw.xb2.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xb2.shift_b) - v(avdd) * (1 - v(codeb) / {dvdd}))
BPIN_b3_S xsw.xb3.shift 0 I = 0.1 * v(pin) * (v(xsw.xb3.shift) - v(avdd) * v(codeb) / {dvdd})
BPIN_b3_SB xsw.xb3.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xb3.shift_b) - v(avdd) * (1 - v(codeb) / {dvdd}))
BPIN_b4_S xsw.xb4.shift 0 I = 0.1 * v(pin) * (v(xsw.xb4.shift) - v(avdd) * v(codeb) / {dvdd})
BPIN_b4_SB xsw.xb4.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xb4.shift_b) - v(avdd) * (1 - v(codeb) / {dvdd}))
BPIN_b5_S xsw.xb5.shift 0 I = 0.1 * v(pin) * (v(xsw.xb5.shift) - v(avdd) * v(codeb) / {dvdd})
BPIN_b5_SB xsw.xb5.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xb5.shift_b) - v(avdd) * (1 - v(codeb) / {dvdd}))
BPIN_term_S xsw.xterm.shift 0 I = 0.1 * v(pin) * v(xsw.xterm.shift)
BPIN_term_SB xsw.xterm.shift_b 0 I = 0.1 * v(pin) * (v(xsw.xterm.shift_b) - v(avdd))

.csparam dvdd_level={dvdd}
.option method=gear reltol=1e-4

.control
set legs = ( t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5 )
set therms = ( t0 t1 t2 t3 t4 t5 t6 )
set bits = ( b0 b1 b2 b3 b4 b5 )
set nets = ( in_b casc_l casc_r shift shift_b dvok_b up_b stack_a nor_mid down_b stack_b )

* run the edges first, the array must be alive before any figure
echo "running transient"
tran 50p 200n
let avdd_level = mean(v(avdd))
let half = avdd_level / 2
let leg_half = mean(v(vrefb)) / 2
meas tran leg_high find v(leg_t0) at=90n
meas tran leg_low find v(leg_t0) at=190n
meas tran vrefb_level find v(vrefb) at=90n
let alive = 0
if abs(leg_high - vrefb_level) < 0.05
  if abs(leg_low) < 0.05
    let alive = 1
  end
end
if alive = 0
  echo "error: array not alive, LEG_T0 high $&leg_high V, low $&leg_low V"
  quit 1
end

* measure dead time and LEG crossings
* The thermometer legs rise and the bits fall on the first edge, and the reverse on the second
let dead_min = 1
let dead_max = -1
foreach leg $legs
  meas tran t_gd_fall when v(xsw.gd_{$leg})=half fall=1
  meas tran t_gu_rise when v(xsw.gu_{$leg})=half rise=1
  meas tran t_gub_fall when v(xsw.gub_{$leg})=half fall=1
  meas tran t_gu_fall when v(xsw.gu_{$leg})=half fall=1
  meas tran t_gub_rise when v(xsw.gub_{$leg})=half rise=1
  meas tran t_gd_rise when v(xsw.gd_{$leg})=half rise=1
  let dead_up = min(t_gu_rise, t_gub_fall) - t_gd_fall
  let dead_down = t_gd_rise - max(t_gu_fall, t_gub_rise)
  let dead_min = min(dead_min, min(dead_up, dead_down))
  let dead_max = max(dead_max, max(dead_up, dead_down))
end
let first_up = 1
let first_up_last = 0
let first_down = 1
let first_down_last = 0
let second_up = 1
let second_up_last = 0
let second_down = 1
let second_down_last = 0
foreach leg $therms
  meas tran t_leg_rise when v(leg_{$leg})=leg_half rise=1
  meas tran t_leg_fall when v(leg_{$leg})=leg_half fall=1
  let first_up = min(first_up, t_leg_rise)
  let first_up_last = max(first_up_last, t_leg_rise)
  let second_down = min(second_down, t_leg_fall)
  let second_down_last = max(second_down_last, t_leg_fall)
end
foreach leg $bits
  meas tran t_leg_fall when v(leg_{$leg})=leg_half fall=1
  meas tran t_leg_rise when v(leg_{$leg})=leg_half rise=1
  let first_down = min(first_down, t_leg_fall)
  let first_down_last = max(first_down_last, t_leg_fall)
  let second_up = min(second_up, t_leg_rise)
  let second_up_last = max(second_up_last, t_leg_rise)
end
let skew = max(max(first_up_last - first_up, first_down_last - first_down), max(second_up_last - second_up, second_down_last - second_down))
let skew_first = max(first_up_last, first_down_last) - min(first_up, first_down)
let skew_second = max(second_up_last, second_down_last) - min(second_up, second_down)
let skew_opposite = max(skew_first, skew_second)
let rise_minus_fall_first = (first_up + first_up_last - first_down - first_down_last) / 2
let rise_minus_fall_second = (second_up + second_up_last - second_down - second_down_last) / 2
echo "rising minus falling legs, mean crossing: first edge $&rise_minus_fall_first s, second edge $&rise_minus_fall_second s"

* find the highest node of the array
let peak = vecmax(v(vrefb))
foreach leg $legs term
  foreach net $nets
    let peak = max(peak, vecmax(v(xsw.x{$leg}.{$net}) - v(avdd)) + avdd_level)
  end
  foreach net gu gub gd
    let peak = max(peak, vecmax(v(xsw.{$net}_{$leg}) - v(avdd)) + avdd_level)
  end
end
foreach net xsw.xdet.sense xsw.xdet.hyst xsw.xdet.det_a xsw.xdet.det_b xsw.dvok dvdd code therm0 bin0 leg_t0 leg_term
  let peak = max(peak, vecmax(v({$net}) - v(avdd)) + avdd_level)
end
let overshoot = peak - avdd_level

* keep the transient figures past the next analysis
let dead_min_ns = dead_min * 1e9
let dead_max_ns = dead_max * 1e9
let skew_ns = skew * 1e9
set dead_min_text = "$&dead_min_ns"
set dead_max_text = "$&dead_max_ns"
set skew_text = "$&skew_ns"
let skew_opposite_ns = skew_opposite * 1e9
set skew_opposite_text = "$&skew_opposite_ns"
set overshoot_text = "$&overshoot"

* force 50 uA steps into every leg, legs up then down
* The rows hold the full-size legs (thermometer and bit 5); the lower bits print their means for the ladder
echo "running on-resistance"
set full = ( t0 t1 t2 t3 t4 t5 t6 b5 )
dc imaster -50u 50u 100u
let ron_up = 0
foreach leg $full
  let dv = (v(leg_{$leg})[1] - v(vrefb)[1]) - (v(leg_{$leg})[0] - v(vrefb)[0])
  let di = 100u - (i(vl{$leg})[1] - i(vl{$leg})[0])
  let ron_up = max(ron_up, dv / di)
end
set ron_up_text = "$&ron_up"
set up_plot = $curplot
alter @vcode[dc] = 0
alter @vcodeb[dc] = 0
dc imaster -50u 50u 100u
let ron_down = 0
let ron_diff = 0
foreach leg $full term
  let dv = v(leg_{$leg})[1] - v(leg_{$leg})[0]
  let di = 100u - (i(vl{$leg})[1] - i(vl{$leg})[0])
  let ron_down = max(ron_down, dv / di)
end
foreach leg $legs
  let r_down = (v(leg_{$leg})[1] - v(leg_{$leg})[0]) / (100u - (i(vl{$leg})[1] - i(vl{$leg})[0]))
  let dv = ({$up_plot}.v(leg_{$leg})[1] - {$up_plot}.v(vrefb)[1]) - ({$up_plot}.v(leg_{$leg})[0] - {$up_plot}.v(vrefb)[0])
  let di = 100u - ({$up_plot}.i(vl{$leg})[1] - {$up_plot}.i(vl{$leg})[0])
  let r_up = dv / di
  let r_mean = (r_up + r_down) / 2
  echo "leg $leg: up $&r_up ohm, down $&r_down ohm, mean $&r_mean ohm"
end
foreach leg $full
  let r_down = (v(leg_{$leg})[1] - v(leg_{$leg})[0]) / (100u - (i(vl{$leg})[1] - i(vl{$leg})[0]))
  let dv = ({$up_plot}.v(leg_{$leg})[1] - {$up_plot}.v(vrefb)[1]) - ({$up_plot}.v(leg_{$leg})[0] - {$up_plot}.v(vrefb)[0])
  let di = 100u - ({$up_plot}.i(vl{$leg})[1] - {$up_plot}.i(vl{$leg})[0])
  let ron_diff = max(ron_diff, abs(dv / di - r_down))
end
let r_term = (v(leg_term)[1] - v(leg_term)[0]) / (100u - (i(vlterm)[1] - i(vlterm)[0]))
echo "leg term: down $&r_term ohm"

echo "ron_up_ohm = $ron_up_text"
echo "ron_down_ohm = $&ron_down"
echo "ron_diff_ohm = $&ron_diff"
echo "dead_min_ns = $dead_min_text"
echo "dead_max_ns = $dead_max_text"
echo "skew_ns = $skew_text"
echo "skew_opposite_ns = $skew_opposite_text"
echo "overshoot_v = $overshoot_text"
.endc
.end
