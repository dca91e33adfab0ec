Design review
=============

The plan was reviewed before any circuit was drawn, against the specification and the locked limits, by working concrete failing cases through it. The table keeps each finding, its severity, the fix taken into the design and the test or run that covers it. Where the covering part is not built yet, the row says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A start-up figure that compares the bias current with its own settled value passes a beta multiplier stuck at zero current.
     - serious
     - Started means the bias current within 10% of its value at 30 us and VREFB within 1 LSB of VREFIN. A run that never gets there prints no figure.
     - ``startup`` row at every corner (``benches/startup.sp``). The planted fault ``bias_no_startup`` must fail it. The brown-out to 1.0 V for 10 us is the row ``supply_brownout_restart`` (0.28 us at slow) and the 1 ms ramp is ``make supply-ramp`` (doc/supply_sequences.md).
   * - 2
     - A dead or stuck output passes settling, offset and glitch with a zero or negative figure.
     - serious
     - Every bench first shows the converter alive and prints nothing otherwise. The measurement rejects flat and dead records, records with no excursion after the edge, and a final value off its code's level.
     - Every bench's alive check. The measurement's own tests (``tests/meas.test``) include a flat record and a record stuck at code 64 for linearity and settling, and a dead output for glitch, all of which must fail.
   * - 3
     - With AVDD up and DVDD absent, the cross-coupled level shifters keep random states and VOUT can sit anywhere.
     - serious
     - The DVDD-present detector in the AVDD domain forces every leg to pull down below about 0.8 V, and presets each shifter's latch to the pull-down state. RST_N is held low through the DVDD ramp.
     - Detector and preset are in ``spice/dvdd_detect.spice`` and ``xschem/sw_leg.sch``. The whole-converter runs at -40 C with every latch woken high (``supply_avdd_first``, ``supply_dvdd_first``, ``supply_dvdd_dip``, ``supply_brownout``) hold VOUT to code 64's level while DVDD is missing and the loaded code afterwards. ``supply_avdd_ramp`` reads 7.97 LSB at slow with the output buffer's start hold (design note outbuf_start_hold), where it read 94.9 LSB before.
   * - 4
     - At the fast corner the drivers, latches and pull-downs see 3.6 V across the gate, above the 3.3 V rating.
     - serious
     - Rated lengths (0.6 um NMOS, 0.5 um PMOS) wherever the full supply appears, and no node above AVDD. The design note records the rating conflict.
     - ``leg_overshoot`` row of ``benches/switch_leg.sp`` at every corner, held to AVDD plus 50 mV.
   * - 5
     - The level shifter cannot flip at DVDD 1.08 V with AVDD 3.6 V at slow and -40 C.
     - serious
     - An sg13_lv input NMOS under an sg13_hv cascode gated by DVDD.
     - ``benches/switch_leg.sp`` runs in CI at tt, slow and fast. The crossing itself (ss, -40 C, 3.6 V, 1.08 V) is a run of ``make crossings`` (doc/crossings.md). Its first run, on the mirrored driver that was then set aside, showed the leg flipping (dead time 0.18 to 0.61 ns). It must run again on the kept driver (``corner_crossings``).
   * - 6
     - The stability list missed the reference buffer's heaviest loads and put the output buffer at code 0, and a wrapped phase passed.
     - serious
     - Reference buffer over 0, 64 ... 448, 511, 235 and 277, output buffer over 64, 65, 128 ... 448 and 511. The bench rejects a missing crossover, less than 60 dB of loop gain, positive feedback at DC and a margin outside 0 to 180 degrees.
     - ``pm_refbuf`` and ``pm_outbuf`` rows at every corner (``benches/stability.sp``). The planted fault ``outbuf_unbiased`` (output buffer's bias removed) must fail ``pm_outbuf``.
   * - 7
     - The supply code set missed the ladder current's true peak at codes 235 and 277, and a negative or dead current passed.
     - moderate
     - Codes 64 J + B with B in 0, 21, 31, 32, 43 and 63. Currents printed as drawn, after the alive check.
     - ``supply_current`` row (``benches/supply.sp``). The ``supply_code_set`` row of ``benches/linearity_sweep.sp`` sweeps every code at every corner and holds the largest VREFB current to the largest at the supply bench's codes.
   * - 8
     - Capacitance-only extraction hides wire resistance in the legs and rails.
     - serious
     - Layout rules on leg and rail resistance, printed by the layout script.
     - The ``wiring`` command bench of signoff/runlad_core.toml holds each leg's, the bridge's and the rails' drawn resistance (thermometer legs 1.10 to 1.43 ohm, bridge 1.00 ohm, rails 40 and 43 uV at 0.2 mA, from ``signoff run signoff/runlad_core.toml``). The planted fault ``core_narrow_strap`` fails ``leg_wiring``. One linearity run with these resistances added to the schematic ladder, outside sign-off, moved DNL and INL by about 0.001 LSB at tt and slow (doc/core_layout.md, "Linearity with the wiring added").
   * - 9
     - The output buffer's bottom end at fast and 125 C, where its output device reaches triode and its input pair leaves saturation.
     - serious
     - Input pair's n-well on AVDD, and 50 mV of headroom on the output device at code 64 at fast.
     - ``pm_outbuf`` and ``function`` rows at fast, which include code 64. The 3.0 V and 125 C crossing is a run of ``make crossings``: its first run gave 71.1 degrees and 83.8 dB for the output buffer at code 64 and a function error of 0.076 LSB (doc/crossings.md). It must run again on the kept leg driver (``corner_crossings``).
   * - 10
     - Settling closed only at typical.
     - serious
     - Output buffer sized at the slow corner (2 V/us, 1.5 MHz).
     - ``settling`` row at every corner, slow included.
   * - 11
     - The drawn core has no locked limits of its own for its kind analog configuration.
     - serious
     - A limits file for the core, locked before layout.
     - The locked ``runlad_core.limits.toml`` is copied into ``signoff/``. signoff/runlad_core.toml, of kind analog, includes it, and the lock check compares it. Its dnl row runs on the extracted core and is met at every corner (0.032 LSB at worst, fast), and the configuration ends in SIGNOFF PASS.
   * - 12
     - The model takes an offset per corner, but only typical measured one.
     - moderate
     - The model's characterisation measures VOUT - VLAD at codes 64 and 511 at each corner.
     - The ``model`` bench fits the gain error and offset from VOUT and VLAD at codes 64 and 511 at every corner (offset -0.069, -0.072 and -0.124 mV at tt, slow and fast), and ``model_agreement`` holds the model at slow and fast as at tt (0.0134 and 0.0135 LSB).
   * - 13
     - A glitch figure that counts only area outside the band between levels reads a 44 pV s glitch as 3.4 pV s.
     - moderate
     - The larger lobe of VOUT minus a reference buffer's clean 1 LSB step.
     - ``glitch-44`` in ``tests/meas.test`` reads a synthetic filtered 44 pV s glitch as 44 within 5. The ``glitch`` stretch row runs in CI on the extracted core.
   * - 14
     - Pull-up and pull-down on-resistances that differ make each leg's resistance depend on its state.
     - moderate
     - Within 10 ohm of each other at every corner, leg poly centred on their mean.
     - ``leg_ron_balance`` row at every corner (``benches/switch_leg.sp``), and the ``inl`` rows at slow and fast.
   * - 15
     - The CI table under-costed the long transients.
     - moderate
     - Clock pulsed only at loads, DC where a static figure serves, faults aimed at short benches.
     - The whole CI run's time is recorded in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At slow and -40 C the detector releases the legs at 0.8 V of DVDD, before any level shifter can overturn a latch that woke in the wrong state, so VOUT can sit at any code for some 140 us.
     - serious
     - The detector presets each shifter's latch to the pull-down state, not only its driver, so a released leg stays down until its shifter flips it.
     - Preset in ``xschem/sw_leg.sch``. The ``leg_wake`` row (``benches/wake.sp``) ramps DVDD in 1 ms with every latch woken in the pull-up state and holds VLAD to code 64's level at every corner, and the planted fault ``sw_leg_no_preset`` must fail it. The whole-converter supply sequences are rows of their own (first review, finding 3).
   * - 2
     - Wire resistance in the ladder's N5-to-VLAD bridge is in no rule or estimate, and 90 ohm of it gives 0.29 LSB of DNL.
     - serious
     - The layout rules limit the bridge and VLAD wiring to 2 ohm, vias included, and the layout script prints it for a row to hold.
     - The ``bridge_wiring`` row of the ``wiring`` bench (1.00 ohm against 2 ohm). The script only prints, and the rows fail, so a slip does not stop the build.

Review after the first build
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - At the midscale change VREFB, with about 0.25 pF on it, falls from 1.200 V to 0.83 V and stays 10 to 17 mV off for about 200 ns, because the reference buffer slews.
     - serious
     - A decoupling capacitor on VREFB in the core, with the reference buffer compensated for it and kept low in output impedance at high frequency.
     - 25 pF of cmim on VREFB in the switch array, refbuf recompensated (crossover 7 to 9 MHz). ``pm_refbuf`` at every corner with the capacitor at every load code (66.8 to 74.3 degrees, signoff sim). The glitch bench prints VREFB's peak beside the glitch (design notes refbuf_decoupling and sw_leg_opposite_skew).
   * - 17
     - The six falling bit legs reach 0 V about 2 ns before the rising thermometer leg starts, and the skew row compares legs switching the same way only.
     - serious
     - Rising and falling leg ends cross VREFB/2 within 0.2 ns on one CLK edge.
     - The row ``leg_skew_opposite`` of the switch-leg bench at every corner, with the bits switched opposite to the thermometer legs. The kept driver misses it (1.13 ns at tt), and it stands in signoff/pending with the attempts recorded in design note sw_leg_opposite_skew.
   * - 18
     - The 63 linearity runs, each a DC sweep of 512 codes, made CI take 3014 s.
     - serious
     - Linearity from 56 simulated segment weights by superposition in every run, and the full sweep at each corner as its check.
     - ``linearity`` bench (``benches/linearity.sp``) and the ``sweep_dnl`` and ``sweep_inl`` rows of ``benches/linearity_sweep.sp`` at every corner. The CI time and the run time of each bench in that CI run are in the README (design note linearity_ci_time).
   * - 19
     - The switch leg and both buffers were typed out by Python writers, not drawn.
     - moderate
     - Only the ladder keeps a writer, and the other cells are drawn in xschem.
     - ``sw_leg``, ``sw_unit``, ``refbuf`` and ``outbuf`` are edited in xschem and their writers are gone. The generated-files test covers the ladder and the code sweep only.
   * - 20
     - A VREFB row of 1 LSB at every instant can't be met, since the rising legs charge the ladder's own capacitance.
     - serious
     - No instantaneous VREFB row. The glitch bench prints VREFB's peak and lobe area as diagnostics.
     - The glitch bench prints ``vrefb_peak_lsb`` and ``vrefb_area_pvs`` at every corner, and the measurement's tests ``vrefb-*`` cover them.
   * - 21
     - Superposition of single legs misses the pull-up against pull-down difference, and a latch left half-way moves a low bit's weight unseen.
     - serious
     - Bits weighed in each thermometer segment (56 points), endpoint-fitted curves compared, and every leg end within a few mV of its rail at each point.
     - ``sweep_dnl_match`` (0.05 LSB) and ``sweep_inl_match`` (0.1 LSB) rows at every corner. Both linearity benches refuse a run in which a leg end lies more than 5 mV from its rail. The measurement's own tests cover the superposition and the comparison.
   * - 22
     - The glitch budget left out the ladder's RC and counted the converter's latency against a reference launched at the CLK edge.
     - moderate
     - Both terms in the budget, and the reference launched when the legs switch.
     - The reference step is launched as the switching legs cross VREFB/2 and the delay is printed (``leg_delay_ns``). The measurement tests ``glitch-delayed-clean`` and ``glitch-launched-at-clock`` hold it.
   * - 23
     - A skew row of 0.2 ns allows 30 pV s at midscale, six times the stretch row.
     - moderate
     - The row stands, and the glitch analysis shows what the stretch row would need.
     - ``leg_skew`` and ``leg_skew_opposite`` rows. The glitch analysis is in design note sw_leg_opposite_skew, and the stretch row stays listed (``glitch_stretch``).
   * - 24
     - A layout script that stops above a wiring limit turns the planted layout fault into a failed build that no row catches.
     - moderate
     - The script prints its wire resistances, tie distance and wide-line spacing, and a command bench holds them as rows.
     - The ``wiring`` command bench of signoff/runlad_core.toml holds the script's printed figures. The planted fault ``core_narrow_strap`` (a strap drawn 0.6 um instead of 6 um) fails ``leg_wiring``.

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - Each 2R leg's two units stood side by side in a slot of their own, so the legs' centroids spread over 350 um, and a sheet gradient of 1% per mm along the row gave 0.21 LSB of DNL that no mismatch sample sees.
     - serious
     - One row with each leg's two units mirrored about the centre, the N5 and N4 bridges in the two centre columns and the other bridges beside them. The mid-node wires run on TopMetal1 and TopMetal2 tracks widened with their length, so each leg keeps its wiring.
     - The layout script prints every element's centroid offset (every leg at 0 um, the bridges at 6.25 to 31.25 um). The ``gradient`` bench of signoff/runlad_core.toml scales every extracted unit by 1% per mm at its drawn centre along x and y: 0.0066 LSB against the row ``gradient_dnl`` (0.02 LSB, tt), and 0.2017 LSB on the old slot order (design note array_gradient). DRC, LVS, the wiring rows (1.507 ohm worst leg, 0.011 ohm spread), the extracted DNL row and the planted strap fault hold (``make signoff`` on commit 328ac5b, SIGNOFF PASS).
   * - 26
     - A model parameter file made only by ``make model`` goes stale silently: 1 mV on VREFB moves VOUT at 511 by 0.43 LSB and model_agreement still passes. The check's codes added to 30, and 64 J is a weight code.
     - serious
     - The ``model`` bench characterises and checks in one run at each corner, runs the model with the fresh set and compares that set with the committed file. 32 check codes, none a weight code.
     - Rows ``model_agreement`` (0.0038 to 0.0135 LSB), ``model_settling`` (0.0017 us at worst), ``model_drift_levels`` and ``model_drift_timing`` at every corner. The planted slip ``fault_model`` (one thermometer leg 0.72 um longer in schematic and layout) reads a level drift of 0.178 LSB at tt and must fail ``model_drift_levels``.
   * - 27
     - The model kept a code that the silicon loses (DVDD at 0 V with RST_N high), read unknown outputs as 0 at time 0 without a reset, and left VOUT at the old code after an asynchronous reset with CLK stopped.
     - serious
     - A code-valid state, cleared at time 0 and when DVDD falls below 0.5 V and set by RST_N low with DVDD above 0.8 V, with VOUT at full scale and one error while it is clear. The dynamics start on any change of THERM or BIN.
     - ``tests/model.test`` (no reset, a DVDD dip to 0.4 V and an unknown code each raise one error with VOUT at full scale, a dip to 0.6 V keeps the code, Icarus and Verilator agree within 1 uV). The ``logic`` bench's lost-code case (DVDD at 0 V for 100 us with RST_N high) and missing-reset case each raise the model's error count by one, with 0 failures in 63,290 checks.
   * - 28
     - CI would pass 30 minutes: the CI table left out running benches and faults, the supply bench's single transient of 42 codes ran 17 minutes, and the model, logic, flow and gradient benches add about 25 CPU minutes.
     - serious
     - The supply bench finds its worst code by DC operating points with the linearity bench's presets and takes the current from one transient there. The code lines step in 1 ps, the function bench holds each code 1.5 us, the decoder slip is built from the RTL alone, and the table is recosted from measured times.
     - The supply bench takes 1.5 minutes (0.531 mA at code 235, 0.532 mA at DC). The bench times and the clean-clone CI time are in the README (design note ci_time_code_steps).
   * - 29
     - The stock flow re-synthesised the decoder, mapped the set flop with an inverter after it and buffered every port, so the routed and timed netlist was not the one the converter's benches simulate.
     - serious
     - The flow places and routes the project's mapped netlist (SYNTH_NETLIST_FILES) with DONT_BUFFER_PORTS = 1, checks that every routed output comes from a flop, and the benches simulate the routed netlist.
     - The ``flow`` bench checks the outputs and the build stamp, and prints setup slack 7.81 ns, hold slack 0.19 ns and 0 violations. ``decoder.spice`` is written from the routed netlist, on which the function bench reads 0.047 to 0.178 LSB at the three corners.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 30
     - A joint or DVDD-first power-up lifts VOUT above code 64, which the datasheet denied, and the model takes no reset held low from its declaration.
     - moderate
     - Datasheet and guides narrowed.
     - ``supply_dvdd_first`` at slow, extracted, .ci/run of f7bc71f (203.5 LSB).

Review of the core's spaces
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31
     - Leg B1's 12 um stub stood 0.5 um above leg B4's 22 um drop over a 10.75 um run on Metal4 and Metal5 (Mn.f asks 0.6 um). The kit's shielded deck and the script's figure both passed it.
     - serious
     - The drops' wide part ends 1 um below the lowest track. The wide-line space figures are measured on the finished GDS without shielding.
     - Row ``wide10_space_metal``, 0.75 um, ``signoff run signoff/runlad_core.toml`` on commit ee45795 (SIGNOFF PASS). The planted fault ``core_stub_over_drop`` reads 0.5 um and fails it (design note "Stub over a leg's wide drop").
