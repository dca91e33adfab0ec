Runlad design note
==================

Runlad carries the segmented R-2R converter of *Principle of the new adjusted architecture of R-2R D/A converter* (Polešáková, section 2) from its 180 nm automotive process to IHP SG13G2. The three MSBs drive seven equal thermometer legs at the ladder output, the six LSBs stay binary, and every leg is sized by the reciprocity theorem of *Using reciprocity theorem to analyze R-2R network DACs* (Ye, Wang and Hu, section "A 5-bit R-2R DAC based on reciprocity theorem"), so that the unsymmetric ladder and its switches are designed together. This note records what changed from the original and derives every leg.

What changed from the original
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Item
     - Original
     - Runlad
   * - Process
     - 180 nm, 45 V automotive
     - IHP SG13G2 with its 3.3 V thick-oxide devices (sg13_hv)
   * - Resistor
     - not named in the paper
     - rppd, unsalicided p+ poly, 260 ohm per square, +170 ppm/K, 2.5 um wide units
   * - Supply
     - 3.3 V
     - AVDD 3.0 to 3.6 V, logic at DVDD 1.08 to 1.32 V
   * - Reference
     - 1.6 V
     - 1.2 V from a 1 kohm source, buffered on chip
   * - Switches
     - not described
     - per leg: level shifter, break-before-make driver, NMOS pull-down and a transmission-gate pull-up, all sized with the ladder
   * - Output
     - ladder node
     - PMOS-input unity-gain buffer into 10 pF

Resistor material
~~~~~~~~~~~~~~~~~

rppd is the kit's precision resistor. A 2.5 um by 96 um unit is 9.96 kohm at typical (read from the kit's model), and its mismatch from the kit's figures (1.5 %um on sheet resistance, 0.01 um on width) is about 0.10% for a unit, which the linearity budget assumes. The head resistance of about 28 ohm at this width is part of every unit, so a leg of two units carries exactly twice a bridge's heads. The resistor's temperature coefficient moves every unit together and does not change a ratio.

Supply and the 3.6 V rating
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The process rates the thick-oxide gate to 3.3 V at 0.6 um (NMOS) and 0.5 um (PMOS), while the supply reaches 3.6 V. IHP characterises its own 3.3 V I/O library at 3.6 V, so the design takes the same reading. Every device whose gate or drain can see the full supply uses at least the rated length, no node is allowed above AVDD, and the switch-leg bench holds the largest device voltage to AVDD plus 50 mV at every corner. The kit's model stress limits of 3.0 V, below the nominal supply, are not used as a criterion.

Gate drive
~~~~~~~~~~

The decoder runs at DVDD and the switch gates must swing to AVDD, so each leg has its own level shifter. An HV NMOS has only about 0.24 V of overdrive at DVDD 1.08 V and -40 C, so the shifter's input devices are sg13_lv NMOS under sg13_hv cascodes whose gates sit at DVDD. A break-before-make driver makes sure that the pull-down and the pull-up are never on together. The switches are eight unit cells (``sw_unit``) beside each driver. The pull-up still turns on only after the level shifter's slow edge, so a rising leg lags the falling ones by about 1 ns (design note sw_leg_opposite_skew). The pull-up is a transmission gate to VREFB, whose PMOS sits in an n-well tied to VREFB, so it has no body effect. A DVDD-present detector in the AVDD domain holds every leg down, and presets every shifter's latch to the pull-down state, while DVDD is below about 0.8 V.

Ladder by reciprocity
---------------------

Every element is built from one rppd unit Ru of about R = 10 kohm. A bridge is one unit and a leg of 2R is two units in series. The binary section has a leg on each of the nodes N0 to N5, a termination leg at N0 through an always-on pull-down, and bridges between neighbouring nodes and from N5 to VLAD. The seven thermometer legs meet at VLAD.

Leg weights
~~~~~~~~~~~

By reciprocity, the short-circuit current at VLAD caused by a unit voltage at a leg's end, with every other leg at 0 V, equals the current in that leg when a unit voltage is applied at VLAD with every leg end at 0 V. The open-circuit voltage at VLAD is that current times the output resistance, R/4. With every leg end at 0 V, the current from VLAD divides as follows:

#. VLAD sees the seven thermometer legs of 2R and the binary section, which also looks like 2R (a bridge of R and the 2R seen into N5). The current divides equally into eight parts, so each thermometer leg carries 1/8 of it and VLAD = VREFB x 64/512 for each thermometer leg on VREFB.
#. At N5 the binary share meets the bit-5 leg of 2R and the rest of the section, also 2R, so bit 5 carries 1/16.
#. Each further node halves it again: bit 4 carries 1/32, bit 3 1/64, bit 2 1/128, bit 1 1/256 and bit 0 1/512.
#. The termination leg at N0 carries the last 1/512 and completes the 2R seen into N0.

By superposition, VLAD = VREFB (64 J + B) / 512, where J is the number of thermometer legs on VREFB and B the binary code. The thermometer legs carry eight times the current of a binary section's entry, so they see eight times the switch current and are the legs where an error in the switch resistance costs most.

Legs shortened by the switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The weights hold only if every leg, switch included, is exactly 2R, while the bridges, which have no switch, are exactly R. Each leg's lower unit is therefore shortened by its own switch's on-resistance, taken as the mean of the pull-up and the pull-down at typical. The switch-leg bench prints that mean for every leg, and ``xschem/ladder_table.tcl`` turns it into a length with the unit's body slope of 103.8 ohm per um at typical, rounded to the layout's 10 nm grid. The thermometer legs, bit 5 and the termination have eight unit switches, bits 0 to 4 four (design note sw_leg_opposite_skew gives the reason for the floor), so the legs are unequal. The figures come from ``signoff sim signoff/runlad.toml switch_leg --corner tt`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Element
     - Count
     - Switch, mean at typical
     - Upper unit
     - Lower unit
     - Weight
   * - thermometer leg T0 to T6
     - 7
     - 8 units, 37.8 ohm
     - 96.000 um
     - 95.640 um
     - 64/512 each
   * - bit leg B5
     - 1
     - 8 units, 37.8 ohm
     - 96.000 um
     - 95.640 um
     - 32/512
   * - bit legs B4 to B0
     - 5
     - 4 units, 75.6 ohm
     - 96.000 um
     - 95.270 um
     - 16/512 down to 1/512
   * - termination leg
     - 1
     - 8 units, pull-down only, 39.1 ohm
     - 96.000 um
     - 95.620 um
     - none (completes 2R)
   * - bridge, N0 to N5 and N5 to VLAD
     - 6
     - none
     - 96.000 um
     - none
     - none

Halving the lower bits' switch doubles their switch resistance and its drift over corners, but each bit's error scales with its weight, so bits 0 to 4 together move the output by less than bit 5 alone. The gate charge that the bit legs put into the ladder and VREFB halves, because their dummy units have LEG and VREFB on VSS.

What the shortening cannot correct
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shortening is exact at typical only. Over corners the switch resistance and the poly move differently, which changes every leg against the bridges by the same amount. The pull-up and pull-down also differ, so a leg's resistance depends on its state, which superposition cannot capture. The design holds the two within 10 ohm of each other at every corner (``leg_ron_balance``), and the INL rows at slow and fast show what remains.
