Runlad ladder linearity from segment weights, drawn core extracted
.include spice/switch_array.spice
.include benches/code_sweep.spice

* Converter wired as in runlad_analog, the drawn core in place of the ladder
.subckt core_analog THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VREFIN VOUT AVDD DVDD VSS
Xbias IB_REF IB_OUT AVDD VSS bias
Xrefbuf VREFIN VREFB VREFB IB_REF AVDD VSS refbuf
Xswitch THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ LEG_T0 LEG_T1 LEG_T2 LEG_T3 LEG_T4 LEG_T5 LEG_T6 LEG_B0 LEG_B1 LEG_B2 LEG_B3 LEG_B4 LEG_B5 LEG_TERM
+ VREFB AVDD DVDD VSS switch_array
Xcore VLAD LEG_T0 LEG_T1 LEG_T2 LEG_T3 LEG_T4 LEG_T5 LEG_T6 LEG_B0 LEG_B1 LEG_B2 LEG_B3 LEG_B4 LEG_B5 LEG_TERM
+ VREFB VSS runlad_core
XCVLAD VLAD VSS cparasitic C=60f ; VLAD route to the output buffer, about 300 um
Xoutbuf VLAD VOUT VOUT IB_OUT AVDD VSS outbuf
.ends core_analog

* Supplies and reference
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREF VREFSRC 0 {vrefin}
RREF VREFSRC VREFIN 1k

* Sweep node, 1 mV per step; the first point holds code 0 with its presets on
VSEQ SEQ 0 0

* Converter without its decoder, the output buffer loading the ladder
XDUT THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VREFIN VOUT AVDD DVDD 0 core_analog
CL VOUT 0 10p

.options method=gear
.include benches/segment_weights.inc
.end
