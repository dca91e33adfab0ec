* Runlad core

.subckt runlad_core THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VLAD VREFB AVDD DVDD VSS

* ladder, one common-centroid array inside a ring of dummies
Xladder VLAD LEG_T0 LEG_T1 LEG_T2 LEG_T3 LEG_T4 LEG_T5 LEG_T6 LEG_B0 LEG_B1 LEG_B2 LEG_B3 LEG_B4 LEG_B5 LEG_TERM
+ VSS ladder

* thermometer legs, bit 5 and the termination on eight unit switches, bits 0 to 4 on four
XT0 THERM0 DVOK LEG_T0 VREFB AVDD DVDD VSS leg_cell_8
XT1 THERM1 DVOK LEG_T1 VREFB AVDD DVDD VSS leg_cell_8
XT2 THERM2 DVOK LEG_T2 VREFB AVDD DVDD VSS leg_cell_8
XT3 THERM3 DVOK LEG_T3 VREFB AVDD DVDD VSS leg_cell_8
XT4 THERM4 DVOK LEG_T4 VREFB AVDD DVDD VSS leg_cell_8
XT5 THERM5 DVOK LEG_T5 VREFB AVDD DVDD VSS leg_cell_8
XT6 THERM6 DVOK LEG_T6 VREFB AVDD DVDD VSS leg_cell_8
XB0 BIN0 DVOK LEG_B0 VREFB AVDD DVDD VSS leg_cell_4
XB1 BIN1 DVOK LEG_B1 VREFB AVDD DVDD VSS leg_cell_4
XB2 BIN2 DVOK LEG_B2 VREFB AVDD DVDD VSS leg_cell_4
XB3 BIN3 DVOK LEG_B3 VREFB AVDD DVDD VSS leg_cell_4
XB4 BIN4 DVOK LEG_B4 VREFB AVDD DVDD VSS leg_cell_4
XB5 BIN5 DVOK LEG_B5 VREFB AVDD DVDD VSS leg_cell_8
XTERM VSS DVOK LEG_TERM VREFB AVDD DVDD VSS leg_cell_8

* DVDD-present detector in free slot P1
XDET DVDD DVOK AVDD VSS dvdd_detect

* VREFB decoupling below the leg row
XCDEC0 VREFB VSS cap_cmim w=75u l=75u ; three plates of the kit's largest MIM device, 25 pF on VREFB
XCDEC1 VREFB VSS cap_cmim w=75u l=75u
XCDEC2 VREFB VSS cap_cmim w=75u l=75u

.ends runlad_core
