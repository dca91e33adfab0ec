* Runlad switch array

.subckt switch_array THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ LEG_T0 LEG_T1 LEG_T2 LEG_T3 LEG_T4 LEG_T5 LEG_T6 LEG_B0 LEG_B1 LEG_B2 LEG_B3 LEG_B4 LEG_B5 LEG_TERM
+ VREFB AVDD DVDD VSS

* thermometer legs
XT0 THERM0 DVOK LEG_T0 VREFB AVDD DVDD VSS sw_leg
XT1 THERM1 DVOK LEG_T1 VREFB AVDD DVDD VSS sw_leg
XT2 THERM2 DVOK LEG_T2 VREFB AVDD DVDD VSS sw_leg
XT3 THERM3 DVOK LEG_T3 VREFB AVDD DVDD VSS sw_leg
XT4 THERM4 DVOK LEG_T4 VREFB AVDD DVDD VSS sw_leg
XT5 THERM5 DVOK LEG_T5 VREFB AVDD DVDD VSS sw_leg
XT6 THERM6 DVOK LEG_T6 VREFB AVDD DVDD VSS sw_leg

* binary legs
XB0 BIN0 DVOK LEG_B0 VREFB AVDD DVDD VSS sw_leg
XB1 BIN1 DVOK LEG_B1 VREFB AVDD DVDD VSS sw_leg
XB2 BIN2 DVOK LEG_B2 VREFB AVDD DVDD VSS sw_leg
XB3 BIN3 DVOK LEG_B3 VREFB AVDD DVDD VSS sw_leg
XB4 BIN4 DVOK LEG_B4 VREFB AVDD DVDD VSS sw_leg
XB5 BIN5 DVOK LEG_B5 VREFB AVDD DVDD VSS sw_leg

* termination leg, always pulled down
XTERM VSS DVOK LEG_TERM VREFB AVDD DVDD VSS sw_leg

* DVDD-present detector
XMD1 SENSE DVDD VSS VSS sg13_hv_nmos w=0.8u l=1u ng=1 m=1 ; trips near 0.8 V against 2 uA of load
XMD2 SENSE VSS AVDD AVDD sg13_hv_pmos w=0.3u l=30u ng=1 m=1 ; 1 uA load, the only current with DVDD up
XMD3 HYST DET_A AVDD AVDD sg13_hv_pmos w=0.3u l=0.5u ng=1 m=1 ; adds the second load while DVOK is low
XMD4 SENSE VSS HYST AVDD sg13_hv_pmos w=0.3u l=30u ng=1 m=1 ; second 1 uA load, sets the hysteresis
XMD5 DET_A SENSE AVDD AVDD sg13_hv_pmos w=0.3u l=2u ng=1 m=1 ; long to limit crowbar current on a slow ramp
XMD6 DET_A SENSE VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 m=1 ; long to limit crowbar current on a slow ramp
XMD7 DET_B DET_A AVDD AVDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1 ; buffer stage
XMD8 DET_B DET_A VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1 m=1 ; buffer stage
XMD9 DVOK DET_B AVDD AVDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 ; drives DVOK of all 14 legs
XMD10 DVOK DET_B VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1 ; drives DVOK of all 14 legs

* VREFB decoupling
* Three plates of the kit's largest MIM device (5625 um2), 25 pF in all
XCDEC1 VREFB VSS cap_cmim w=75u l=75u m=1 ; holds the code-change kick to tens of mV so refbuf answers without slewing
XCDEC2 VREFB VSS cap_cmim w=75u l=75u m=1
XCDEC3 VREFB VSS cap_cmim w=75u l=75u m=1

* wire loads
XCDVOK DVOK VSS cparasitic C=100f ; DVOK runs past all 14 legs
XCVREFB VREFB VSS cparasitic C=200f ; VREFB rail along the array
XCT0 LEG_T0 VSS cparasitic C=20f ; leg wire to the ladder
XCT1 LEG_T1 VSS cparasitic C=20f ; leg wire to the ladder
XCT2 LEG_T2 VSS cparasitic C=20f ; leg wire to the ladder
XCT3 LEG_T3 VSS cparasitic C=20f ; leg wire to the ladder
XCT4 LEG_T4 VSS cparasitic C=20f ; leg wire to the ladder
XCT5 LEG_T5 VSS cparasitic C=20f ; leg wire to the ladder
XCT6 LEG_T6 VSS cparasitic C=20f ; leg wire to the ladder
XCB0 LEG_B0 VSS cparasitic C=20f ; leg wire to the ladder
XCB1 LEG_B1 VSS cparasitic C=20f ; leg wire to the ladder
XCB2 LEG_B2 VSS cparasitic C=20f ; leg wire to the ladder
XCB3 LEG_B3 VSS cparasitic C=20f ; leg wire to the ladder
XCB4 LEG_B4 VSS cparasitic C=20f ; leg wire to the ladder
XCB5 LEG_B5 VSS cparasitic C=20f ; leg wire to the ladder
XCTERM LEG_TERM VSS cparasitic C=20f ; leg wire to the ladder

.ends switch_array
