* Runlad switch array

.subckt switch_array THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 BIN0 BIN1 BIN2 BIN3 BIN4 BIN5
+ LEG_T0 LEG_T1 LEG_T2 LEG_T3 LEG_T4 LEG_T5 LEG_T6 LEG_B0 LEG_B1 LEG_B2 LEG_B3 LEG_B4 LEG_B5 LEG_TERM
+ VREFB AVDD DVDD VSS

* Thermometer legs, eight unit switches each
XT0 THERM0 DVOK GU_T0 GUB_T0 GD_T0 AVDD DVDD VSS sw_leg
XST0 GU_T0 GUB_T0 GD_T0 LEG_T0 VREFB VSS leg_switch_8
XT1 THERM1 DVOK GU_T1 GUB_T1 GD_T1 AVDD DVDD VSS sw_leg
XST1 GU_T1 GUB_T1 GD_T1 LEG_T1 VREFB VSS leg_switch_8
XT2 THERM2 DVOK GU_T2 GUB_T2 GD_T2 AVDD DVDD VSS sw_leg
XST2 GU_T2 GUB_T2 GD_T2 LEG_T2 VREFB VSS leg_switch_8
XT3 THERM3 DVOK GU_T3 GUB_T3 GD_T3 AVDD DVDD VSS sw_leg
XST3 GU_T3 GUB_T3 GD_T3 LEG_T3 VREFB VSS leg_switch_8
XT4 THERM4 DVOK GU_T4 GUB_T4 GD_T4 AVDD DVDD VSS sw_leg
XST4 GU_T4 GUB_T4 GD_T4 LEG_T4 VREFB VSS leg_switch_8
XT5 THERM5 DVOK GU_T5 GUB_T5 GD_T5 AVDD DVDD VSS sw_leg
XST5 GU_T5 GUB_T5 GD_T5 LEG_T5 VREFB VSS leg_switch_8
XT6 THERM6 DVOK GU_T6 GUB_T6 GD_T6 AVDD DVDD VSS sw_leg
XST6 GU_T6 GUB_T6 GD_T6 LEG_T6 VREFB VSS leg_switch_8

* Binary legs, switches scaled with weight down to a floor of four units
* A leg of fewer units crosses later on the units' own gate ramp, 0.14 ns at one unit, which the skew rows do not allow
XB0 BIN0 DVOK GU_B0 GUB_B0 GD_B0 AVDD DVDD VSS sw_leg
XSB0 GU_B0 GUB_B0 GD_B0 LEG_B0 VREFB VSS leg_switch_4
XB1 BIN1 DVOK GU_B1 GUB_B1 GD_B1 AVDD DVDD VSS sw_leg
XSB1 GU_B1 GUB_B1 GD_B1 LEG_B1 VREFB VSS leg_switch_4
XB2 BIN2 DVOK GU_B2 GUB_B2 GD_B2 AVDD DVDD VSS sw_leg
XSB2 GU_B2 GUB_B2 GD_B2 LEG_B2 VREFB VSS leg_switch_4
XB3 BIN3 DVOK GU_B3 GUB_B3 GD_B3 AVDD DVDD VSS sw_leg
XSB3 GU_B3 GUB_B3 GD_B3 LEG_B3 VREFB VSS leg_switch_4
XB4 BIN4 DVOK GU_B4 GUB_B4 GD_B4 AVDD DVDD VSS sw_leg
XSB4 GU_B4 GUB_B4 GD_B4 LEG_B4 VREFB VSS leg_switch_4
XB5 BIN5 DVOK GU_B5 GUB_B5 GD_B5 AVDD DVDD VSS sw_leg
XSB5 GU_B5 GUB_B5 GD_B5 LEG_B5 VREFB VSS leg_switch_8

* Termination leg, always pulled down
XTERM VSS DVOK GU_TERM GUB_TERM GD_TERM AVDD DVDD VSS sw_leg
XSTERM GU_TERM GUB_TERM GD_TERM LEG_TERM VREFB VSS leg_switch_8

* DVDD-present detector
XDET DVDD DVOK AVDD VSS dvdd_detect

* VREFB decoupling
* Three plates of the kit's largest MIM device (5625 um2), 25 pF in all
XCDEC1 VREFB VSS cap_cmim w=75u l=75u ; holds the code-change kick to tens of mV so refbuf answers without slewing
XCDEC2 VREFB VSS cap_cmim w=75u l=75u
XCDEC3 VREFB VSS cap_cmim w=75u l=75u

.ends switch_array

* Leg switches of 8 and 4 units
* Dummy units have LEG and VREFB on VSS: they load the driver like a full leg and put no charge into VREFB or the ladder
.subckt leg_switch_8 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS
XU0 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XU1 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XU2 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XU3 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XU4 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XU5 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XU6 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XU7 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
.ends leg_switch_8

.subckt leg_switch_4 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS
XU0 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XU1 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XU2 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XU3 GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS sw_unit
XD4 GATE_UP GATE_UP_B GATE_DOWN VSS VSS VSS sw_unit
XD5 GATE_UP GATE_UP_B GATE_DOWN VSS VSS VSS sw_unit
XD6 GATE_UP GATE_UP_B GATE_DOWN VSS VSS VSS sw_unit
XD7 GATE_UP GATE_UP_B GATE_DOWN VSS VSS VSS sw_unit
.ends leg_switch_4
