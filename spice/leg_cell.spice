* Runlad leg cells

* Driver beside an eight-unit switch column
.subckt leg_cell_8 IN DVOK LEG VREFB AVDD DVDD VSS
XDRIVER IN DVOK GATE_UP GATE_UP_B GATE_DOWN AVDD DVDD VSS sw_leg
XSWITCH GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS leg_switch_8
.ends leg_cell_8

* Driver beside a four-unit switch column and its four dummies
.subckt leg_cell_4 IN DVOK LEG VREFB AVDD DVDD VSS
XDRIVER IN DVOK GATE_UP GATE_UP_B GATE_DOWN AVDD DVDD VSS sw_leg
XSWITCH GATE_UP GATE_UP_B GATE_DOWN LEG VREFB VSS leg_switch_4
.ends leg_cell_4
