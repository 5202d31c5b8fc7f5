Design review
=============

Three reviewers worked through the first plan with the kit's models in
ngspice, one on normal operation, one on limits and mode changes, and one on
the budgets. Each finding below gives the case that failed, what we changed,
and the test or run that covers it. Where that test does not exist yet, the
row of ``signoff/pending`` that stands for it is named instead.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - Rung gates in series with the ladder rungs sit near mid-rail, where a
       1.8 V transmission gate hardly conducts. At ss_cold a 4/12 um gate
       measures 31 kΩ at 0.8 V, and a 4+8 DAC with 2/6 um leg switches shows
       30 to 39 LSB of DNL with no mismatch.
     - Rungs are plain poly. Only the legs carry switches, which conduct at
       a rail. The switch starts at 4 um NMOS and 16 um PMOS, and the model
       keeps separate high-state and low-state resistances per corner.
     - The switch bench prints both resistances at every corner, and the
       leg rows hold the extracted leg's switch part to R1's budget of
       0.1 LSB of DNL and 0.2 LSB of INL with no mismatch at every corner
       (``tests/leg_budget.rs`` derives them). The dnl and inl rows on the
       dac12 schematic measure at most 0.046 LSB of DNL and 0.195 LSB of
       INL over the corners (``doc/dac12.md``, CI run of e0d0651), and the nodal solve with
       the switch bench's two states gives the INL curve of the tt and
       ss_cold sweeps within 0.002 LSB at every code
       (``doc/prediction.md``). The same rows on the extracted DAC wait
       for its layout (``delrung:review:R1``).
   * - R2
     - high
     - Magic extracts a 1.41 um stripe as sky130_fd_pr__res_high_po_1p41
       with l 0.16 um above the drawn body, so a netlist with the generic
       device fails on device class. Magic's resistance extraction of a cell
       with no MOS exits with a segmentation fault.
     - The netlister writes the width-suffixed name and Magic's length.
       The unit resistor is extracted with capacitance only, and the leg
       switch with resistance and capacitance.
     - DRC, LVS and extraction of unit_res, leg_switch and leg in every CI
       run, the leg with resistance, and the netlister's test of device
       names and lengths.
   * - R3
     - medium
     - At ss_cold a 4/16 um switch passing VREFH measures 105 kΩ at 0.9 V,
       19.5 kΩ at 1.0 V and 1.2 kΩ at 1.2 V, an INL of 210, 42 and 2.3 LSB.
       No bench sees it, because every bench ties VREFH to VDD.
     - VREFH is specified at VDD only. Lower values may appear in the
       datasheet as characterisation with the run that made them.
     - ``make characterise-vrefh`` runs the linearity bench on the dac12
       schematic at VREFH of 1.2 V and 1.5 V at tt and ss_cold, outside
       CI, and ``doc/dac12.md`` gives its figures as characterisation.
   * - R4
     - medium
     - The poly's capacitance to substrate (about 0.106 fF/um²) gives
       0.18 pF per 1.41 by 1200 um unit. The MSB step into 1 pF then settles
       in 1.10 us at tt and 1.56 us at ss_hot, and a 1400 um unit takes
       2.10 us.
     - Sizing models settling as the exact response of the array's network,
       each segment a pi section with the kit's capacitance, at every corner,
       and keeps the longest unit that settles with 10 % margin.
     - ``tests/settle.rs`` holds the model to an ngspice transient of the
       4+8 array of the design point's unit at ss_hot within 5 % in both
       directions, with ideal switches and with unequal states. Its run on
       2026-12-25 agreed within 6.4e-5 (0.77919 against 0.77924 us with
       ideal switches, 0.80178 against 0.80183 us falling with 10 and
       5 kΩ states), and the run of 2026-12-23, on four segments of
       300 um, within 3.3e-5 (1.53747 against 1.53752 us).
       ``tests/sizing.rs`` refuses a 1.41 by 1400 um unit (2.07 us at
       ff_hot). The settle bench measures the MSB step of the dac12
       schematic into 1 pF at every corner, 0.651 us at most (ff_hot,
       CI run of e0d0651) against the sizing model's 0.65 us. The same row on the extracted
       DAC waits for its layout (``delrung:review:R4``).
   * - R5
     - medium
     - For 4+8 the largest VREFH current is 2.885·VREFH/R at code 0x7AB,
       44 % above the mid-code formula. A 2.85 by 600 um unit draws 101 to
       102 uA at ff_cold where the formula predicts 70 uA.
     - Sizing takes the largest current over every code and corner from
       its nodal solve, with the kit's unit value at each corner.
     - The model's test of the 2.885·VREFH/R figure and its code
       (``tests/ladder.rs``). ``tests/sizing.rs`` refuses a 2.85 by 600 um
       unit for supply (99.9 uA at ff_cold, at 0x855, the mirror code of
       0x7AB, with the switches' unequal states). The supply bench sweeps
       every code of the dac12 schematic at every corner, 58.26 uA at
       most (ff_cold, 0x82B, CI run of e0d0651), and ``delrung predict
       current`` holds the nodal solve to it at ff_cold within 1 % (under
       0.001 % apart, at the same code). The project row supply_dac holds the current to
       85 uA. The supply row adds ibias's supply current and waits for the
       layouts (``delrung:review:R5``).
   * - R6
     - medium
     - A pfet_01v8 at L = 0.15 um leaks about 115 nA/um at ff_hot. With
       10/30 um switches the VREFH current reaches 70 uA there.
     - Every switch device is drawn at L = 0.18 um or longer, and sizing
       adds each leg's off-state leakage from the switch table at its worst
       corner (0.88 uA for the design point at ff_hot).
     - The design file refuses a switch length under 0.18 um (tested), and
       ``tests/switches.rs`` holds the table's leakage to the off devices at
       ff_hot. The supply bench's VREFH current holds every off gate's
       leakage, 0.88 uA at code 0 at ff_hot, where every leg is low
       (CI run of e0d0651), against the sizing's count of 0.88 uA on the
       extracted switch. The supply row at ff_hot
       waits for the layouts (``delrung:review:R6``).
   * - R7
     - medium
     - In ngspice 45 a B-source test floor(v(code)/256) >= 15 is false at
       every code, because the literal parses one ulp high. Leg 15 never
       turns on and the sweep shows -273 LSB of DNL at 0xEFF to 0xF00.
     - The code fixture decodes at half-integer thresholds, re-encodes the
       bits against the swept code and fails the run on any mismatch.
     - The resistor-only model deck decodes at half-integer thresholds,
       and its tests feed it the integer form and see the run fail
       (``tests/ngspice.rs``). The linearity bench counts the thermometer
       steps at half-integer thresholds and the row ``linearity_fixture``
       holds its re-encoded code to the swept one at every run. A copy with
       ``>= 15`` in place of ``> 14.5`` misses 128 codes
       (``tests/linearity_bench.rs``).
   * - R8
     - medium
     - A 4096-code sweep takes 21 s on two cores, and eight at once gain
       only 1.4 times one core. The rows need 47 linearity and 7 supply
       sweeps, about 13 minutes before extraction.
     - CI is planned on two effective cores. Every linearity row and the
       supply row run the short form (V2, E1 to E3), at every corner and in
       every sample, and the full sweeps run only in ``make predictions``.
     - The CI run time and every bench's thread time in the README (14
       min for the CI run of df940bb on 2026-12-24). The extracted DAC's
       time waits for its layout (``delrung:review:T1``); the stand-in's
       short form took about 1.2 s a code under load
       (``doc/shortform.md``).
   * - R9
     - medium
     - One mirror stage at the planned areas gives about 1.9 % 3σ error and
       two stages about 2.6 %, close to the 3 % row. A long PMOS at 2 uA
       needs about 1.33 V at ss_cold, leaving about 0.3 V for the rest of the
       core at 1.62 V.
     - The core is not cascoded, and its headroom is checked at ss_cold.
       S2 replaced the one-stage rule for the sinking outputs: IBP mirrors
       the core's PMOS diode in one stage and IBN takes two.
     - The mirror_mc row on the ibias schematic (2.59 % at tt, IBN0's mean
       plus 3σ; missed at ff_cold and ss_cold), the startup row at every
       corner, and the core's partner at ss_cold: 0.133 V of drain-source
       voltage over its saturation voltage in ``doc/bias_study.md`` and
       0.181 V of drain-source voltage in the startup bench (CI run of
       7989797, ``doc/bias.md``). The rows on the drawn ibias wait for its
       layout.
   * - R10
     - medium
     - For 4+8 at σ = 0.05 % the worst \|INL\| of 40 draws has a median of
       0.53 LSB, above the 0.5 LSB stretch row, and a smaller σ needs longer
       units, which R4 forbids.
     - Sizing evaluates every split and prefers the best chance that 40
       samples meet the stretch row. It picked 5+7, now with 3 by 280 um
       units.
     - ``doc/sizing.md`` gives every split's best candidate and its chance
       at every corner, now on the extracted switch (W2). The chance that
       40 samples meet the stretch row is 0.66 at tt and 0.22 at its worst
       corner (ss_cold) for 5+7, against 0.16 for the best 4+8. The
       switch's bow, not the mismatch, sets the worst corner. The
       inl_stretch row waits for dac12 (``delrung:review:R10``).

Second review
-------------

A second reading of the plan found two more cases. Each was checked with the
shortest run that shows it, and both held.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - medium
     - With unequal high-state and low-state switch resistances the ladder's
       conductance matrix changes with the code. For 4+8 with 2R = 560 kΩ
       and switches of 200 Ω (low) and 300 Ω (high), one factored matrix
       with the legs superposed misses the true curve by 0.183 LSB after
       endpoint correction, and a sum of single-leg operating points by
       0.182 LSB. A 0.02 LSB agreement check holds only below about 11 Ω of
       difference (``python3 studies/review/switch_difference.py``). The
       switch bench shows up to 92 Ω of difference at ss_cold.
     - The nodal solve takes every code with each branch at its own
       state's resistance, by a per-code reduced solve or rank-k updates of
       one factorisation. The short linearity bench rebuilds codes through
       the same solve from each leg's high and low values.
     - ``tests/ladder.rs`` checks that a single factorisation misses a
       100 Ω difference by 0.183 LSB while the per-code solve agrees with
       the full nodal solve at every code. ``tests/ngspice.rs`` holds the
       solve against an ngspice sweep of a 4+8 netlist whose legs have
       unequal, drawn switch states, within 1e-6 of full scale. The
       linearity bench sweeps every code of dac12 with its transistor
       switches, at every corner and for every mismatch sample, so no row
       rests on superposition. ``delrung predict sample`` reads every
       unit and both states of every switch of a tt mismatch sample from
       its ngspice operating points, and the solve gives that sample's
       swept curve within 0.02 LSB at every code (4.7e-5 LSB in the run of
       ``doc/prediction.md``). The short form of the linearity and supply
       benches rebuilds every code through the same solve from each leg's
       fitted high and low states and their leakage, and fails any run
       whose check codes stray by more than 0.02 LSB
       (``doc/shortform.md``).
   * - S2
     - medium
     - IBN is two mirror stages from the resistor current, the core PMOS
       pair and then an NMOS pair. At the planned areas (PMOS 15/10 um, NMOS
       5/10 um, 2 uA, tt) 400 Monte Carlo samples give a 3σ error of 1.91 %
       for one PMOS stage and 2.92 % for the two stages, with a -0.36 %
       offset from unequal drain voltages and a worst sample of 3.16 %
       (``python3 studies/review/mirror_stages.py``).
     - Every output's ratio is taken against the resistor-branch current.
       The core PMOS pair and the NMOS mirrors are drawn at about twice the
       planned area (300 um² and 100 um², 2.05 % in the same run with
       argument 2). The sizing takes the units from the kit's mismatch
       for 2.1 % on IBN: 8.72/16 um PMOS (140 um²) and 6.19/20 um NMOS
       (124 um²). Longer units would need lengths past the kit's 20 um
       bins, and a wider unit at the same length runs at a higher gm/Id
       and gains little. The drain voltages are not matched, which leaves
       a mean error of +0.5 % on IBN and -0.7 % on IBP at mid-supply at
       tt.
     - The mirror bench divides every output by the resistor current:
       IBN0 2.09 % (3σ) over 40 samples at tt against 2.10 % by hand, and
       every output's mean plus 3σ within 2.59 % at tt
       (``tests/hand/mirror.py`` in the CI run of 7989797); the mirror_mc
       row is missed at ff_cold and ss_cold (``doc/bias.md``).

Found by the ladder model
-------------------------

The prediction work turned up one more case. ``doc/prediction.md`` gives
the derivation and the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - P1
     - medium
     - An equal switch resistance s on every leg makes the R-2R ladder look
       like 2R + s/3 from the output while each thermometer leg is 2R + s,
       so every carry takes a DNL of -2^N·s/(3R). With the switch bench's
       figures the nominal 4+8 network shows -0.103 LSB at ss_cold and
       -0.111 LSB at ff_hot, over the 0.1 LSB given to the switches.
     - The sizing holds the switch to 0.1 LSB of DNL with no mismatch at
       every corner. The design point's switch gives 0.039 LSB at most.
     - ``analytic::switch_carry_dnl`` against the nodal solve (tested). The
       dnl row on dac12 waits (``delrung:review:P1``).

Found by the sizing
-------------------

Reading the kit and characterising the switch for the sizing turned up six
more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - K1
     - medium
     - The netlist had one switch device of the full width while the tiler
       draws fingers of at most 4 um. The kit's pfet_01v8 at L = 0.18 um
       leaks about 5 nA per device at ff_hot almost whatever its width, so
       the drawn 17.5 um pfet leaked 1.95 times what the schematic showed,
       and its resistance was 2 to 5 % higher.
     - The netlister writes every drawn finger, equal fingers as one kit
       device with ``m`` and ``mult`` set to their count. The switch table
       is now taken on the extracted cell, which has every finger (K3).
     - ``tests/netlist.rs`` checks the fingers, and ``tests/switches.rs``
       holds the table's leakage to the off devices of the same fingers.
       LVS compares the count with ``m``.
   * - K2
     - low
     - Moving the gate voltage understates a device's threshold
       sensitivity by 30 to 45 %, because the kit's BSIM4 cards tie the
       mobility to the threshold as well as to the overdrive.
     - The switch table moves the kit's own threshold parameter and reads
       back the delvto each device received.
     - ``tests/switches.rs``, against a single device whose delvto is moved.
   * - K3
     - medium
     - The extracted leg switch is 34 Ω (high state) and 63 Ω (low state)
       above the schematic at tt, and the contacts explain only about 24 Ω
       and 28 Ω. The sizing balances the two states on schematic figures,
       so the extracted difference moves from 54 Ω to 77.1 Ω at ss_hot, just
       over its 77 Ω row, and the hand check of the low state is 25 to
       37 % off.
     - Explained and redrawn. Each drain and source column reached metal2
       through a single via1, and the VREFH, VREFL and OUT risers were
       0.15 um metal2 lines across the cell. Every switch column now has a
       via1 array along its finger into metal2 plates, and OUT runs on
       metal3. The switch table is taken on the extracted cell. What is
       left above the schematic is mostly the diffusion contacts. About
       16 Ω of the low state at tt and ss_hot is an extraction fault:
       on an end column whose contact holds an even number of cuts, Magic
       ties the finger to one point between two cuts and sends the current
       along the diffusion (96.8 Ω against 25.9 Ω for a middle column).
       The 7 um VREFL nfet's 3.5 um fingers hold 10 cuts, and the pfet's
       4 um fingers 11, so only the low state carries it. Pulling the end
       contacts in to an odd count removed it in a run on 2026-12-24, but
       that costs a real cut, so the drawing keeps every cut and the fault
       stays in the figures. ``studies/review/end_column.py`` puts it at
       15.9 Ω at tt and 16.5 Ω at ss_hot for the design point, by hanging
       the faulty terminal at a middle column's resistance in a copy of the
       extracted netlist, and at 0 Ω in the high state.
     - ``tests/switches.rs`` holds the table to the switch bench on the
       same extraction, and ``make predictions`` holds the design point's
       wiring part to the switch bench on signoff's extraction at tt and
       ss_hot. The fault stands as a 'tool:' row
       (``delrung:review:K3``).
   * - K4
     - low
     - Settling is slowest at ff_hot, not ss_hot, but by under 0.1 %. Both
       corners are at 1.62 V and 125 °C on the high res and cap corners,
       and the ff corner draws the poly narrower (the kit's sw_polycd), so
       a 280 um segment is 1.57 % higher (78.90 against 77.68 kΩ) and its
       capacitance 1.55 % lower (49.77 against 50.55 fF). The unit's R·C
       is the same at both, 3.927 ns a segment, so what sets them apart is
       the 1 pF load seen through the higher R: with ideal switches the
       design point's 5+7 array settles in 0.6506 us at ff_hot and
       0.6501 us at ss_hot into 1 pF, and in 0.6181 us at both into 1 aF.
       The first reading of this row gave about 1 %.
     - Sizing takes every corner.
     - ``tests/settle.rs`` (the run of 2026-12-25 gave the figures here),
       ``tests/sizing.rs`` and the settle row on dac12.
   * - K5
     - low
     - ngspice treats res_xhigh_po's body as a behavioural resistor, so it
       applies none of the model's temperature coefficient, draws the two
       heads apart, and its voltage coefficient takes the substrate voltage
       of one end twice.
     - The kit reader follows ngspice at zero bias, and the tiler draws
       only res_high_po, so the sizing reports res_xhigh_po but never picks
       it.
     - ``tests/models.rs`` holds res_xhigh_po's value to ngspice at tt,
       ss_hot and ff_cold.
   * - K6
     - low
     - With unequal switch states the worst VREFH code can move from 0x7AB
       to its mirror code 0x854 or 0x855, within 0.1 % of the same current.
     - Sizing takes the largest current over every code.
     - ``tests/sizing.rs`` accepts either code and holds the current to
       2.885·VREFH/R within 2 %.

Review of the whole-DAC stages
------------------------------

A review of the whole-DAC stages, before the array was planned in detail,
found four more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - T1
     - high
     - Magic's resistance extraction crashed (exit 139) on a flat cell of a
       unit and a switch that kept both cells' port labels, so two labels
       of different names sat on one net. With one label per net it
       finished, but gave 13,041 resistors, 12,714 of them on the VSS ring.
       An extracted DAC with one such mesh per leg would take about 29
       minutes for a 4096-code sweep.
     - Every top cell carries one label per net. The array's cells are
       tiled from a ringless core inside one outer ring whose contacts
       stand at most 10 um apart, and each extraction's resistor count is
       written down.
     - The leg's "rc" extraction in every CI run, with its count in
       ``doc/cells.md`` (249 resistors with the redrawn switch).
       ``tests/tile_leg.rs`` checks one label per net in every top cell
       for every segment count at both widths. The sweep time of the
       extracted DAC waits for the array (``delrung:review:T1``).
   * - T2
     - high
     - The VREFH and VREFL rails and the VOUT bus carry the summed current
       of the legs, and the part that carries it moves with the code. In a
       nodal model of 4+8, 56 Ω of rail shifts INL by up to 0.54 LSB and
       56 Ω of bus by 0.44 LSB, while each wire meets the rule for wires in
       series with one leg.
     - Shared wires stay under 2 Ω end to end, on thick metal with the pins
       near the centre or with an equal branch to each leg, and the solve
       takes them as branches.
     - The tiler's wire report, which now covers the leg's series wires and
       is held against Magic's extraction for the wire from the lower unit
       to the switch (``tests/hand/leg_wire.py``). The shared rails and bus
       belong to the array (``delrung:review:T2``).
   * - T3
     - high
     - In a row of unit_res cells that each carry a closed ring, every
       stripe is still inside a closed ring when the outer ring is dropped,
       so a check for "a closed ring around every resistor body" misses the
       named fault.
     - The array is tiled from a ringless core inside one ring. The
       guard-ring check needs one closed p+ tap ring, with closed li1 and
       metal1 over its own band and contacts of its own on every side at
       most 10.5 um apart (``make guard-ring``), that holds every poly
       resistor whole, heads included, in one hole, as many as the tiler
       drew (G1 to G3).
     - ``checks/guard_ring.py`` and its tests on the tiler's GDS, among
       them two unit_res cells side by side, apart and sharing a side, each
       with its own ring and none around both. The dropped-ring fault waits
       for the array (``delrung:fault:dropped_guard_ring``).
   * - T4
     - medium
     - One row of 87 ringed units for 5+7 is 0.287 mm² before the decoder,
       ring, routing and bias block, while an area model built from the
       stripe pitch would give about 0.185 mm² and accept it.
     - The ringless core brings the unit pitch to the stripe pitch, and the
       sizing takes its area from the tiler's own cells and the routing.
     - The sizing report's area column (``doc/sizing.md``). The area goal
       on the drawn DAC and bias block waits (``dac12:goals:area_um2``).

Found by the leg
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - low
     - Magic's "rc" extraction puts 11.5 Ω on each strap at the lower heads
       and 21.2 Ω on each strap at the upper heads of the leg, while the
       tiler's figure for the same metal and mcon is 0.89 Ω. The kit's
       resistor model already holds the contacts in its 221 Ω head.
     - Explained, an extraction fault. Magic places each resistor terminal
       at the middle of the head's body edge and reaches the head through
       li1 (9.80 Ω, 1.08/1.41 squares of 12.8 Ω), at every top head and
       at the bottom heads of stripes 1, 3 and 5 but not 2, 4 and 6, while
       the contact slots run the whole head. With li1 at 1 mΩ/sq in a copy
       of the technology file the straps fall to 1.65 Ω, and with the poly
       contact also at 1 mΩ to 0.889 and 0.891 Ω, the tiler's 0.887 Ω. The
       rest, about 0.38 Ω a head, is how Magic treats the mcon over the
       poly contact. In all about 82 Ω a leg (211 ppm of 2R at tt) is
       counted that the silicon does not have. It stays in the leg rows'
       figures.
     - ``studies/review/strap_extraction.py`` (run on 2026-12-24), and a
       'tool:' row (``delrung:review:L1``). The tiler's strap figure
       stands in.

Review of the landed sizing and leg
-----------------------------------

A review of the sizing and the leg once both had landed found four cases.
The second sizing (``doc/sizing.md``) answers W2 to W4.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - W1
     - medium
     - The switch rows hold each state under 396 Ω and the difference
       under 77 Ω at the tt unit. They count only the bow of the
       difference and leave out the carry error of equal resistance in
       every leg (P1), so a switch of 396 Ω and 319 Ω passes them and gives
       0.23 LSB of INL at tt in the review's nodal solve, over R1's
       0.2 LSB.
     - The rows stay. ``signoff/dac12.toml`` says beside them what they
       bound, and R1 cites the leg rows, which hold the whole extracted
       leg at each corner's own 2R.
     - The leg rows and ``tests/leg_budget.rs``.
   * - W2
     - high
     - The split was judged on the schematic switch. With the extracted
       leg the no-mismatch INL of 5+7 at ss_hot rose from 0.13 to about
       0.18 LSB, and in the review's 2000-draw Monte Carlo the chance that
       40 samples meet the INL stretch row fell from 0.23 to about 0.07,
       for 5+7 and the best 4+8 alike.
     - The switch is redrawn (K3), the switch table is taken on the cell as
       the tiler draws it and Magic extracts it, and the sizing is run
       again on that table.
     - ``doc/sizing.md`` gives each split's chance at every corner. On
       the extracted switch 5+7 keeps the pick with 3 by 280 um units and a
       28 um VREFH pfet and 7 um VREFL nfet: 0.224 at its worst corner
       (ss_cold) against 0.155 for the best 4+8. Its no-mismatch INL at
       ss_hot is 0.122 LSB. The stretch row on the extracted DAC waits
       (``delrung:review:R10``).
   * - W3
     - medium
     - The area model left out the shared wires. Keeping VOUT and each
       rail under 2 Ω on metal3 takes about 14,000 um² of channel, which
       would put the estimate near 283,000 um², over the sizing's bound.
       The decoder was a 3.1 um strip.
     - The VREFH and VREFL rails run on metal4 and metal5 over the switch
       row and the VOUT bus on metal4 over the array. The area model checks
       that they fit there and adds height only where a rail is wider than
       the switch row. The decoder is rows of our own gates, each as tall
       as the leg switch drawn at the decoder's widths.
     - ``tests/sizing_area.rs`` and the sizing's area column.
       The second sizing gives 11.7 um of metal4 for VREFH and 7.2 um of
       metal5 for VREFL over a switch row about 12 um tall, one 7.4 um row of
       gates for the decoder, and 268,254 um² with the bias block.
       The drawn DAC's area waits (``dac12:goals:area_um2``).
   * - W4
     - medium
     - With VREFH at VDD and VREFL at 0 V the VREFH gate's nfet and the
       VREFL gate's pfet never conduct, yet they were as wide as their
       partners, which costs area, output capacitance and leakage.
     - The design file gives each of the four devices its own width. The
       sizing sizes the two that conduct and gives the two partners the
       narrowest width at which the DAC keeps the dnl and inl rows with
       no mismatch at every corner with VREFH at 1.5 V, the floor of the
       range where R3's characterisation met them.
     - ``tests/design.rs`` (each width just past its limit),
       ``tests/sizing.rs`` (the choice in both orders, the partner from
       the floor) and ``make characterise-vrefh``. The partners are 0.42 um, the
       narrowest the tiler draws. At 1.5 V the DAC keeps 0.295 LSB of INL
       with no mismatch at its worst corner in the solve, and 0.34 LSB at
       ss_cold in ngspice on the schematic (``make characterise-vrefh`` on
       2026-12-24). Below the range the narrower switch costs: at 1.2 V and
       ss_cold the INL went from -1.92 to -2.29 LSB.

Review of the array and bias plan
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V1
     - none
     - As reported, sky130_fd_pr__res_high_po_1p41 carries a body mismatch
       of 3.54 %·um, which would make a unit's σ 0.108 %, not 0.060 %, and
       the stretch row would fail in every set of 40.
     - No change. That figure is in the file that the older
       libs.tech/ngspice set includes. signoff's decks and ours include the
       combined set, where the 1p41 device wraps the generic res_high_po
       with 2.06 %·um.
     - ``tests/models.rs``: an ngspice Monte Carlo of 1000 units through
       the combined set agrees with the kit reader's σ within 10 %.
   * - V3
     - high
     - IBN mirrors the core's NMOS diode, which runs at the core's
       inversion level. In weak inversion gm/Id is near 30 /V against about
       10 /V at 0.2 V of overdrive, which takes IBN from about 2.05 % to
       about 4.8 % 3σ at twice the planned area. The plan's n-well resistor
       has no device in Magic's technology file, so it could not pass LVS.
     - The outputs mirror strong-inversion diodes: IBP the core's PMOS
       diode, IBN an NMOS diode of its own fed by a PMOS unit, both
       counted as stages. The temperature study keeps IBN's predicted 3σ at
       tt within the mirror row as a constraint and weighs res_generic_nd,
       res_generic_pd, res_iso_pw and res_high_po. It picks a core in
       moderate inversion (gm/Id 15.7 /V), where mirroring the core's own
       diode at the units' area would give 2.34 % against 2.10 % for the
       design's own diode.
     - ``delrung study bias`` in make test (``doc/bias_study.md``; the
       figures here are from its run in the CI run of 7989797) and the
       mirror_mc row on the ibias schematic.

Found by the whole DAC
----------------------

The first sweeps of the dac12 schematic under signoff turned up one more
case. ``doc/dac12.md`` gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - N1
     - high
     - signoff runs ngspice in its HSPICE mode, where every point of a DC
       sweep starts from a fresh operating point. A point of the DAC took
       about 30 Newton iterations, and eight sweeps at once took 9 to 11
       minutes each with one device per switch finger. At ff_cold the leg
       switch's two 1/2 um inverters at 0.15 um do not converge from the
       junction start, so every point fell back to gmin stepping, and a
       256-code window took 221 s. The rows need 47 sweeps and the
       shifted-leg fault 7 more.
     - The netlist writes equal switch fingers as one kit device with
       ``m`` and ``mult``, and the driver and decoder gates are 0.18 um
       long. Eight sweeps at once now take 3 to 4 minutes at every corner.
     - The CI time in the README, and ``tests/netlist.rs`` for the
       fingers.

Review of the short form on the extracted DAC
---------------------------------------------

V2 came from the array and bias plan, E1 to E3 from a reading of the plan
that moved every linearity row to the short form, and E4 from a probe of the
short form with wires put into the dac12 schematic. ``doc/shortform.md``
gives the bench and its runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - V2
     - high
     - A stand-in 5+7 netlist took about 150 s for a 4096-code sweep at
       schematic level and about 270 s with a leg's worth of extracted
       wires in every leg. Seven corners, 40 full samples, seven supply
       sweeps and the fault's seven sweeps come to over three hours on
       one thread.
     - The short form at every corner and in every sample, the supply
       figure from the rebuild with a window of 16 codes that fails on
       its edge, and every bench's time written down.
     - The README's CI and thread times, and ``make characterise-linearity``
       on the stand-in with the extracted switch in every leg: the short
       form took 358 s at tt and 313 s at ff_hot, the full sweep 3197 s
       and 2450 s, on one thread each beside other runs.
   * - E1
     - high
     - At ff_hot every low leg's off VREFH gate leaks into its switch
       node, 0.88 uA in all at code 0, about 23 nA a leg. A resistance
       taken from one operating point of a thermometer leg below code 128,
       which carries about 70 nA, reads that offset as about 47 Ω.
     - Each leg state is a resistance and a leakage current, fitted from
       the fit codes where the leg is in that state, at least two at
       different currents, and the solve carries the leakage as a current.
     - ``tests/shortform.rs``: a resistor network with 300 nA planted into
       one switch node passes the check, and the same sweep fitted without
       the leakage term misses by 0.064 LSB. At ff_hot the rebuild gives
       873 nA at code 0, where the full sweep of the same schematic
       measured 876 nA (CI run of e0d0651), and every check code is within
       3.4e-5 LSB of the rebuild (CI run of df940bb).
   * - E2
     - high
     - 7 corners, 7 fault runs and 40 samples of 256 codes each, and 7
       supply windows, come to 15,616 codes, about 177 thread-minutes at
       the stand-in's 0.68 s a code. That fits eight free cores but not
       two effective ones (R8).
     - 256 check codes at the corners and in the fault runs, 64 in each
       sample, and the supply figure from the rebuild with a 16-code
       window: with the 36 fit codes, 8,452 codes in all.
     - The README's CI and thread times (CI run of df940bb).
   * - E3
     - medium
     - Under a layout fault signoff lets a deck probe only nets labelled in
       dac12's top cell, so a short form that reads the ladder and switch
       nodes by their schematic names would void its run once the
       shifted-leg fault changes the drawn leg.
     - The bench reads only nets by their schematic names, and
       ``doc/shortform.md`` lists the 46 inner nets. The drawn dac12 is to
       label each of them once on metal in its top cell, and the tile-map
       check is to count those labels.
     - The shifted-leg fault on the schematic is caught on the dnl row
       with the short form, -1.907 to -1.920 LSB at 0x800 at every corner
       (CI run of df940bb). The labels wait for the drawn dac12
       (``delrung:review:E3``).
   * - E4
     - high
     - Every switch reaches VREFH and VREFL through a shared rail and every
       thermometer leg reaches VOUT through the bus, and the fit gave each
       leg only its own resistance and leakage. With rails of 2 Ω end to
       end, pins at one end, put into the dac12 schematic, the fit read
       3.07 uA of leakage at tt and its check missed by 0.0213 LSB at code
       0; with the bus added the supply window missed by 3.2 % at ff_cold.
       Pinned at the middle the check passed, but the leakage read 444 nA
       where the schematic without wires reads -3.3 nA (the review's
       probe on the dac12 schematic of the CI run of 515ba4a).
     - The short form carries each shared wire as a chain of branches from
       a wire report (each tap's leg, each segment's ohms, the pin taps),
       fits one scale a wire beside the legs' resistances and leakages, and
       fits each leg state against its own tap. The rebuild is the nodal
       solve of ``delrung predict`` with the wires.
     - ``make wires``: every stand-in case of the review passes with its
       report, the end-pinned 2 Ω case is within 1.95e-5 LSB of its full
       sweep at tt and 2.39e-5 LSB at ff_hot on every code, its leakage
       reads within 1 nA of the current drawn at code 0 at both corners,
       and without the wires it still fails (CI run of 9784672).
       ``tests/shortform.rs`` holds the fit on a wired resistor network
       (every unit within 1e-5, every state within 0.5 Ω, every scale
       within 1e-3) and ``tests/rails.rs`` the wired solve to a hand
       calculation. A report with its pins in the wrong place still passes
       the check (``delrung:shortform:wrong_pins``), and the drawn dac12's
       report waits for its array (``delrung:review:E4``).

Found by a probe of the guard-ring check
----------------------------------------

At the review of the landed leg a probe drew 80 random layout faults on the
leg and unit_res, and 20 benign changes, and ran the guard-ring check on each
as a score: 73 faults were caught, none of the benign changes was flagged,
and seven faults passed. G1 and G2 are the seven survivors, and G3 was found
by reading the check. The probe's script is not in the project and was not
run again. Each kind is now a fixed case in ``tests/guard_ring/``, run by
``make test``; each case passed the check of 0300555 and fails the new one
(runs on 2026-12-25).

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - G1
     - high
     - Four survivors moved a resistor stripe, its poly and resistor
       marker, out past the ring and left its p+ implant and rpm behind.
       The check took a body as poly under poly_res, psdm and rpm at once,
       so the moved stripe was no body, and no count said one was missing.
     - Every poly piece that carries poly_res, rpm or urpm is a resistor,
       whatever its implants, and their number must equal the count that
       ``delrung tile`` writes beside the cell (``CELL.resistors``).
     - A stripe moved out without its implant (the best ring holds 5 of
       the leg's 6), one resistor more and one fewer than the tiler drew,
       and a stripe without its implants, which still counts.
   * - G2
     - high
     - Three survivors moved the ring's lower side inward until its tap
       lay over the resistors' lower heads. The check held only the bodies
       inside the hole, and a body ends where its heads begin.
     - The whole resistor, heads included, must lie inside the hole.
     - A ring side over the heads, moved with its implant, li1, metal1 and
       contacts (the best ring holds none of the leg's 6).
   * - G3
     - medium
     - The leg switch's tap strip meets the leg ring's lower side from
       outside and merges with it, so 20 of its contacts counted as ring
       contacts (86 for the leg against 66 of the ring's own). With the
       ring's two contacts above the switch removed, the 12.86 um gap
       passed the 10.5 um limit.
     - Only the ring's own band counts, the hole grown by the ring's
       narrowest width, for the metals' closure and for the contacts.
     - Missing ring contacts above the merged switch tap (fails with the
       12.86 um gap), and the contact counts of unit_res and leg by hand
       from the tiler's rule (64 and 66).

Found by a read of the own checks
---------------------------------

A read of the tests and targets that landed with the whole-DAC netlist, the
comparisons with ngspice and the redrawn switch found own checks that passed
on a case they exist to catch. Each case is now a test. Where the case is a
change to the product (C2 to C5, C7), it was made by hand in the source and
undone on 2026-12-25, and the new tests failed on it. The old tests were run
only on C3's case, in a worktree of f15fa0f, and passed it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - ``make test`` took any failure of the switch hand check as its listed
       low-state miss while the pending row stood: a high state doubled from
       141 to 282 Ω, a missing log or a failed ngspice run went on.
     - ``--listed r_low_ohm:31`` names the one figure and its bound (30.1 %
       at ss_cold is the listed figure); anything else fails.
     - ``tests/hand/test_switch_resistance.py``: the doubled high state, the
       low state just past 31 % and below its hand figure, a missing and a
       garbled log, a garbled model file, bad options.
   * - C2
     - high
     - The corner check of a bench log read only VDD and temperature, so
       ``predict switch --corner ss_hot`` passed on ff_hot's logs.
     - The run line's process and res and cap levels are held too, in
       ``predict curve`` and ``current`` as well.
     - ``tests/compare.rs``: every corner's line against every other corner,
       ss_hot against ff_hot and tt against sf both ways, the command on
       ff_hot's logs.
   * - C3
     - medium
     - The placement tests gave every unit and switch one value, and the op
       run's four codes leave legs 1 to 15 and 17 to 31 in one state each:
       thermometer legs 2 and 3 read in swapped places passed.
     - Each element gets its own value and is found where its name puts it;
       the op run is also held at both sides of every MSB carry.
     - ``tests/compare.rs``: the swap misses the carries by 0.081 LSB.
   * - C4
     - low
     - The largest error of ``same_draw`` was never picked in a test: a
       version that kept the last code's error passed.
     - Two codes with unequal errors, the larger first and last.
     - ``tests/compare.rs``.
   * - C5
     - medium
     - r_high_floor_ohm, which picks the partner width (W4), had no second
       computation: without its alter line the floor equals the high state
       and every test passed.
     - The switch bench with VREFH at 1.5 V at tt against the table, and the
       floor above the high state in every entry.
     - ``tests/switches.rs``, ``tests/switch_table.rs``.
   * - C6
     - medium
     - ``predict current`` held only the worst current to 1 %. A switch
       doubled moves it by 0.03 %, and one unit of thermometer leg 1
       doubled by 0.85 %; both passed.
     - Every code's current within the same 1 % of the worst. The unit now
       fails (3.3 % at 0x080); the switch still passes, and
       ``doc/prediction.md`` says that ``predict curve`` holds it.
     - ``tests/compare.rs`` on the design point's network, and
       ``make planted`` on the real supply sweep.
   * - C7
     - low
     - The cut-array test of the leg's switch wire held only the via1 and
       via2 arrays that were present: a wire without its via2 array passed.
     - Both arrays must be there.
     - ``tests/tile_leg.rs``.
   * - C8
     - low
     - The kit's unit in ``tests/compare.rs`` was checked against the sizing
       report, which comes from the same model path.
     - An ngspice operating point of the netlisted unit_res: the kit's tt
       section at tt, the netlists' model header at ss_cold.
     - ``tests/compare.rs``, within 1e-5.

Found by the bias study
-----------------------

The bias study and the first start-up runs turned up two more cases, whose
runs ``doc/bias.md`` gives, and an ngspice transient of a supply dip at
ss_cold on 2026-12-25, which the project does not keep, a third.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - B1
     - high
     - ngspice resolves the current of res_generic_pd and res_iso_pw only
       in coarse steps. At tt and 27 C a 1 by 100 um res_generic_pd reads
       20971.5 Ω at 50 mV and 8.75 % less at 73 mV, and does not move with
       temperature, and a 2.65 by 20 um res_iso_pw moves by up to 21 % from
       one degree to the next. res_generic_nd and res_high_po read smooth
       values. Both failing models hang a parasitic diode of a model named
       ``diodeint`` on the resistor, where res_generic_nd's diode has
       another model; the cause was not traced further.
     - The study screens every candidate resistor in ngspice and weighs
       only those that pass, and the design file refuses res_generic_pd
       and res_iso_pw.
     - The screen in ``delrung study bias`` (``doc/bias_study.md``; the
       figures here are from ``make bias-study`` in the CI run of 7989797)
       and ``tests/bias.rs``.
   * - B2
     - high
     - A start-up device from VDD into the core's NMOS gate line, its gate
       on the PMOS gate line, draws no current once the core runs, but it
       stops injecting while the PMOS gate line still sits a threshold
       above the NMOS one. At ss_cold (1.62 V, -40 C) the core was then left
       at nanoamps, charging about 9 pF of PMOS gates, and neither the
       ramped copy nor the copy started from the zero-current state had
       reached 5 % of its current after 200 us. A diode from the PMOS gate
       line to the NMOS one failed the same way. These were ngspice runs of
       trial netlists on 2026-12-25, which the project does not keep.
     - The start-up senses the gate lines: a small NMOS pulls a node low
       while the PMOS gate line sits a threshold above the NMOS one, a
       PMOS copy of the core lifts it once the core PMOS conduct, and an
       inverter of that node drives a pull-down on the PMOS gate line.
       Once the core runs the pull-down is off and the sense node rests at
       VDD, so the branch carries only leakage.
     - The startup row at every corner, and ``make planted``: ibias
       netlisted without its start-up fails the startup bench at tt from
       the zero-current state.
   * - B3
     - medium
     - A VDD dip to about half at the cold corners leaves no current, VGN
       charged and VGP below VDD; the start-up stays off and the loop
       returns through leakage.
     - Not fixed; no row holds a dip.
     - No bench (``delrung:review:B3``).
