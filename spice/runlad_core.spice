* Runlad core

.subckt runlad_core VLAD LEG_T0 LEG_T1 LEG_T2 LEG_T3 LEG_T4 LEG_T5 LEG_T6
+ LEG_B0 LEG_B1 LEG_B2 LEG_B3 LEG_B4 LEG_B5 LEG_TERM VREFB VSS

* ladder, one common-centroid array inside a ring of dummies
Xladder VLAD LEG_T0 LEG_T1 LEG_T2 LEG_T3 LEG_T4 LEG_T5 LEG_T6 LEG_B0 LEG_B1 LEG_B2 LEG_B3 LEG_B4 LEG_B5 LEG_TERM
+ VSS ladder

* VREFB decoupling below the leg row
XCDEC0 VREFB VSS cap_cmim w=75u l=75u ; three plates of the kit's largest MIM device, 25 pF on VREFB
XCDEC1 VREFB VSS cap_cmim w=75u l=75u
XCDEC2 VREFB VSS cap_cmim w=75u l=75u

.ends runlad_core
