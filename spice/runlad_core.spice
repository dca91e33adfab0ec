* Runlad core

* Drawn as one block: the ladder, the switch array with its 14 legs, the
* DVDD-present detector and the VREFB capacitor. The legs sit in leg cells in
* the layout, while this schematic keeps the array's own hierarchy, so that
* the extracted core's nets carry the names the benches preset.
.subckt runlad_core THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ VLAD VREFB AVDD DVDD VSS
Xswitch THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ LEG_T0 LEG_T1 LEG_T2 LEG_T3 LEG_T4 LEG_T5 LEG_T6 LEG_B0 LEG_B1 LEG_B2 LEG_B3 LEG_B4 LEG_B5 LEG_TERM
+ VREFB AVDD DVDD VSS switch_array
Xladder VLAD LEG_T0 LEG_T1 LEG_T2 LEG_T3 LEG_T4 LEG_T5 LEG_T6 LEG_B0 LEG_B1 LEG_B2 LEG_B3 LEG_B4 LEG_B5 LEG_TERM
+ VSS ladder
.ends runlad_core
