* Runlad switch leg bench
.include ../spice/switch_array.spice

* supplies and reference
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREF VREFSRC 0 1.2
RREF VREFSRC VREFB 1

* code lines, all 13 switched by one edge through 1 kohm each
VCODE CODE 0 DC {dvdd} PULSE(0 {dvdd} 20n 100p 100p 80n 200n)
RT0 CODE THERM0 1k
RT1 CODE THERM1 1k
RT2 CODE THERM2 1k
RT3 CODE THERM3 1k
RT4 CODE THERM4 1k
RT5 CODE THERM5 1k
RT6 CODE THERM6 1k
RB0 CODE BIN0 1k
RB1 CODE BIN1 1k
RB2 CODE BIN2 1k
RB3 CODE BIN3 1k
RB4 CODE BIN4 1k
RB5 CODE BIN5 1k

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

.csparam dvdd_level={dvdd}
.option method=gear reltol=1e-4

.control
set legs = ( t0 t1 t2 t3 t4 t5 t6 b0 b1 b2 b3 b4 b5 )
set nets = ( in_b casc_l casc_r shift shift_b dvok_b up_b stack_a nor_mid gate_up gate_up_b down_b stack_b gate_down )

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
let dead_min = 1
let dead_max = -1
let up_first = 1
let up_last = 0
let down_first = 1
let down_last = 0
foreach leg $legs
  meas tran t_gd_fall when v(xsw.x{$leg}.gate_down)=half fall=1
  meas tran t_gu_rise when v(xsw.x{$leg}.gate_up)=half rise=1
  meas tran t_gub_fall when v(xsw.x{$leg}.gate_up_b)=half fall=1
  meas tran t_gu_fall when v(xsw.x{$leg}.gate_up)=half fall=1
  meas tran t_gub_rise when v(xsw.x{$leg}.gate_up_b)=half rise=1
  meas tran t_gd_rise when v(xsw.x{$leg}.gate_down)=half rise=1
  meas tran t_leg_rise when v(leg_{$leg})=leg_half rise=1
  meas tran t_leg_fall when v(leg_{$leg})=leg_half fall=1
  let dead_up = min(t_gu_rise, t_gub_fall) - t_gd_fall
  let dead_down = t_gd_rise - max(t_gu_fall, t_gub_rise)
  let dead_min = min(dead_min, min(dead_up, dead_down))
  let dead_max = max(dead_max, max(dead_up, dead_down))
  let up_first = min(up_first, t_leg_rise)
  let up_last = max(up_last, t_leg_rise)
  let down_first = min(down_first, t_leg_fall)
  let down_last = max(down_last, t_leg_fall)
end
let skew = max(up_last - up_first, down_last - down_first)

* find the highest node of the array
let peak = vecmax(v(vrefb))
foreach leg $legs term
  foreach net $nets
    let peak = max(peak, vecmax(v(xsw.x{$leg}.{$net}) - v(avdd)) + avdd_level)
  end
end
foreach net xsw.sense xsw.hyst xsw.det_a xsw.det_b xsw.dvok dvdd code therm0 bin0 leg_t0 leg_term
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
set overshoot_text = "$&overshoot"

* force 50 uA steps into every leg, legs up then down
echo "running on-resistance"
dc imaster -50u 50u 100u
let ron_up = 0
foreach leg $legs
  let dv = (v(leg_{$leg})[1] - v(vrefb)[1]) - (v(leg_{$leg})[0] - v(vrefb)[0])
  let di = 100u - (i(vl{$leg})[1] - i(vl{$leg})[0])
  let r_up = dv / di
  let ron_up = max(ron_up, r_up)
end
set ron_up_text = "$&ron_up"
set up_plot = $curplot
alter @vcode[dc] = 0
dc imaster -50u 50u 100u
let ron_down = 0
let ron_diff = 0
foreach leg $legs term
  let dv = v(leg_{$leg})[1] - v(leg_{$leg})[0]
  let di = 100u - (i(vl{$leg})[1] - i(vl{$leg})[0])
  let r_down = dv / di
  let ron_down = max(ron_down, r_down)
end
foreach leg $legs
  let r_down = (v(leg_{$leg})[1] - v(leg_{$leg})[0]) / (100u - (i(vl{$leg})[1] - i(vl{$leg})[0]))
  let dv = ({$up_plot}.v(leg_{$leg})[1] - {$up_plot}.v(vrefb)[1]) - ({$up_plot}.v(leg_{$leg})[0] - {$up_plot}.v(vrefb)[0])
  let di = 100u - ({$up_plot}.i(vl{$leg})[1] - {$up_plot}.i(vl{$leg})[0])
  let ron_diff = max(ron_diff, abs(dv / di - r_down))
end

echo "ron_up_ohm = $ron_up_text"
echo "ron_down_ohm = $&ron_down"
echo "ron_diff_ohm = $&ron_diff"
echo "dead_min_ns = $dead_min_text"
echo "dead_max_ns = $dead_max_text"
echo "skew_ns = $skew_text"
echo "overshoot_v = $overshoot_text"
.endc
.end
