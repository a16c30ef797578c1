Design review
=============

The plan was reviewed from the requirements and the plan alone, before design work
and again after each change to it. Each finding below is a failing case, the fix taken
or the reason for none, and the test or run that covers it. DR-1 to DR-11 come from the
first review, DR-12 from a second reading of the plan, DR-13 to DR-18 from the review of
the first changed plan (48 against 384 npn instances with one shared emitter resistor,
and one channel length of 25 um for the pair, loads, tail mirror and self-cascode
reference), and DR-19 onwards from the review of the second changed plan (the load gate
limiter, the larger emitter lift and the replica on the one-unit node). Figures of the
first two reviews were estimates on paper. The later reviews ran scratch simulations of
their own.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - A tail current from the rhigh reference moves the pair's inversion level by 1.62
       times over 0 to 70 C and by 0.64 to 1.60 over the resistor corners, so the gain
       misses 3 % at both corner extremes.
     - The tail comes from a MOS-only self-cascode reference of the pair's device type
       and length (L = 25 um) in ``tsense_bias``. The rhigh beta multiplier feeds only
       the npn stacks.
     - gain rows at 0, 37 and 70 C on every corner, nonlinearity row, and
       ``pair_gm_ut_over_id`` printed by the gain bench
   * - DR-2
     - serious
     - Delta-VBE of this kit is about 2 % above (kT/q) ln 8 and slightly curved, so a gain
       of 2.01 reads 4 to 9 C high.
     - The stage is sized for 111.7 mV at 37 C typical, a large-signal ratio near 1.97.
     - function_typical on the enable bench, sense bench
   * - DR-3
     - serious
     - In moderate inversion a W/L ratio of 4 gives a gain near 1.5, and the headroom
       table assumed a balanced pair while the one-unit side carries most of the tail.
     - Sizes come from the kit's own gm/ID curves. The headroom table is kept per side at
       the real split and at trim 0000, 1000 and 1111, the tail mirror's input sits under
       a replica of the pair device, and the gain bench prints VDS - VDSAT of every
       device of the table.
     - ``make headroom``, gain bench margins at every corner
   * - DR-4
     - serious
     - A start-up that needs the en edge stays off when en is tied high over a slow ramp,
       and the zero-current state is a DC solution in which DC figures read as passing.
     - Both references have a static start-up. The enable bench runs the four sequences,
       and every DC deck fails its figure when the tail current is below half of 10 uA.
     - enable bench at 0, 37 and 70 C on every corner, the start-up fault, tail guard
       tests in ``tests/test_figures.py``
   * - DR-5
     - serious
     - function_typical had no budget.
     - The row is 5 C with a budget for the delta-VBE shape, the gain drift and the
       slope sizing.
     - enable bench at typical
   * - DR-6
     - serious
     - The kit gives each npn13G2 instance an independent 10 % area factor, so one
       instance against eight gives a 15 C sigma.
     - The stacks are 48 against 384 instances (see DR-12).
     - mismatch row (30 samples), and the stretch row lone_npn_spread, which prints the
       spread of one lone instance beside it
   * - DR-7
     - moderate
     - The AC gain and the large-signal output ratio differ by several percent in
       moderate inversion, so a model fitted to the AC gain would miss its row.
     - The gain rows use the AC gain against its own typed value. The model is fitted
       from DC runs of the blocks, and its ratio is the large-signal output over
       delta-VBE.
     - gain_reference row, model_agreement row
   * - DR-8
     - moderate
     - A raw i(vdd) is negative, a magnitude has the wrong sigma, and an end-to-end
       supply shift misses a bend.
     - Every figure follows the architecture's definitions (idd_ua positive, output_c
       signed, shift_c peak-to-peak) and has a known-answer test.
     - ``tests/test_figures.py``
   * - DR-9
     - moderate
     - A nonlinearity deck that reads only the corner's temperature cannot fit a line.
     - The sense deck sweeps 0 to 70 C itself.
     - sense bench at every corner
   * - DR-10
     - moderate
     - The supply-shift budget did not add up.
     - See DR-14.
     - supply bench at every corner
   * - DR-11
     - moderate
     - The core's configuration of kind analog would have no locked limits.
     - ``signoff/tsense_core.toml`` includes the locked ``signoff/tsense_core.limits.toml``.
     - lock check of ``signoff/tsense_core.toml``
   * - DR-12
     - serious
     - The plan gave up the mismatch row for tail room, but the room lost to many npn
       instances is common mode only. With 40 against 320 instances the npn term is
       2.5 C and the total 2.9 C.
     - Both emitters join and return to vss through one shared rhigh resistor, and the
       stacks are 48 against 384 instances. DR-13 later cut the lift from about 100 mV
       to 34 to 43 mV.
     - mismatch row at the fixed seeds
   * - DR-13
     - serious
     - With a 100 mV lift and L = 25 um, the one-unit pair device leaves saturation at
       1.08 V at every process corner, and the AC gain falls 12 to 16 % there.
     - The lift is 34 to 43 mV (6.7 kOhm), the pair is 6000 um2 per side in weak
       inversion so that the loads need less overdrive, and the loads are wide fingers.
       L stays 25 um. The headroom table in the design description gives every margin.
     - ``make headroom``, gain rows
   * - DR-14
     - serious
     - The output shift over the supply range is above 4 C from the core alone, half
       from the loads' body effect and half from the pair, and a clamp near 1.1 V cannot
       regulate on a 1.08 V rail.
     - The loads' gates and drains come from ``load_gate``, which a limiter in
       ``tsense_bias`` holds about 0.5 V above one VBE. It is a regulator whose PMOS
       pass device runs from vdd, not a clamp, so at slow and 1.08 V it is fully on
       and needs no room.
     - supply bench at every corner
   * - DR-15
     - moderate
     - A true sigma near 2.7 C would exceed 3 C in about one 30-sample draw of five.
     - None in the circuit. A run of 100 samples estimates the true sigma beside the
       row's 30 fixed seeds.
     - mismatch row, ``make mismatch-spread``
   * - DR-16
     - minor
     - The enable bench puts four sequences with 1,728 npn instances in one deck, the
       longest run of CI.
     - None. The figures are defined as the worst over the sequences of one bench, and
       benches share no results. The nine enable runs take about 6 minutes each and run
       in parallel.
     - CI wall time in the closing record of each run
   * - DR-17
     - minor
     - The npn nodes carry about 2,100 um2 of gate at 3 uA and settle in 6 us at slow and
       cold, three times the budget, which leaves little time for the references.
     - None needed. The enable bench shows the references, the npn nodes and the outputs
       settling together, and the settling row is met at every corner and
       temperature.
     - settling row at 0, 37 and 70 C on every corner
   * - DR-18
     - minor
     - A W/L ratio of 6 gives an output ratio of only 1.73 to 1.79, and the kit's current
       density depends on finger width, so a mirror of unequal fingers is off by 28 %.
     - Sizes come from kit simulations, and every ratio in the core is a count of
       fingers of one width.
     - gain_reference and function_typical rows
   * - DR-19
     - serious
     - The changed plan said that the limiter's resistor carries five times the sense
       current. Only the four diodes feed it, so a 380 kOhm resistor would put
       ``load_gate`` near 1.01 V at typical and leave the one-unit pair device 26 mV
       above saturation at 37 C and in triode at 70 C.
     - None needed in the circuit, whose resistor is 470 kOhm at 37 C and puts
       ``load_gate`` at 1.12 V. The device comments and the design description now say
       four times. The sink follows the beta multiplier's PTAT current, so
       ``load_gate`` rises with temperature.
     - ``make headroom``, gain bench margins at every corner
   * - DR-20
     - minor
     - The replica in triode does not hold the tail mirror's drain within 40 mV of the
       tail node. With other input sizes the drain sat 47 mV below it at 0 C, and the
       tail current moved by 3 %.
     - None in the circuit. In the circuit as built the drain sits within 19 mV of the
       tail node at slow and 55 to 90 mV below it at fast, and the comments say so. The
       tail's error moves the gain, which the gain rows hold at every corner.
     - gain rows at every corner, ``mirror_margin_v`` of the gain bench
   * - DR-21
     - minor
     - The plan's headroom figures (vbe1 near 0.73 V at slow and cold, 0.63 V at slow and
       hot) predate the 48 and 384 instances and the lift.
     - The headroom table in the design description is measured on the circuit as
       built, at both temperatures and three trim codes.
     - ``make headroom``

The review of the second changed plan also broke the limiter loop at the resistor top
in its own deck. Where the loop regulates it crossed over at 0.63 to 0.89 MHz with 71
to 78 degrees of phase margin (ss and tt, 0 to 70 C, 1.1 to 1.32 V), and in dropout it
had no crossover. The ff corner was not run there. The project's row
limiter_stability holds the ringing after a load step at every corner and temperature.

Review of the first landing and of the second step
--------------------------------------------------

The landed circuit was reviewed by reading its netlists, decks and figure code and by
runs outside CI (crossings, mismatch at other seeds, mismatch by device group). The plan
of the second step then went to a reviewer who read it against the requirements. R-1 to
R-8 come from the first of these, R-9 to R-13 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-1
     - serious
     - The mismatch row read 2.36 C over its 30 fixed seeds, but 200 samples at other
       seeds gave 2.8 to 3.1 C, so the row held by the draw of its seeds.
     - 64 against 512 npn instances, a reference of six times the devices at six times
       the current, a limiter whose sense device and diodes are eight units each, and
       ibe1 and ibe8 at four times their area. 400 samples at seeds 1001 and 2002 give
       2.287 C. The budget and each attempt are in the design description and the
       mismatch attempts record.
     - mismatch row, ``make mismatch-spread``, ``make mismatch-budget``
   * - R-2
     - serious
     - The enable bench stopped with a time step too small at the en edge, in the
       limiter's npn13G2, at ff, 1.08 V, 70 C with res, cap and hbt at wcs.
     - Self-heating off in the limiter's npn13G2 (``selft=0``) at first. Since R-21 the
       units sit at zero bias with en low and keep the kit's self-heating.
     - ``make crossings``
   * - R-3
     - moderate
     - Mismatch samples took minutes for their operating point after NaN in the npn
       thermal limiter.
     - The mismatch deck finds its operating point by a 40 us transient from rest, with
       no Newton or gmin stepping (design notes, "Operating points by a transient from
       rest").
     - ``make mismatch-spread`` (400 samples, longest operating point given in the design
       description)
   * - R-4
     - moderate
     - ``tsense_bias`` carried no estimated wire loads.
     - 20 to 40 fF on its gate lines and outputs, until the block was drawn. Its
       extraction now gives 3.4 pF of wiring in all.
     - every row
   * - R-5
     - minor
     - The netlists used both ``;`` and ``$`` for inline comments.
     - ``;`` throughout.
     - reading
   * - R-6
     - minor
     - No bench printed the shutdown current.
     - ``shutdown_na`` of the enable bench at every corner and temperature, held below
       100 nA by the project's row shutdown_current.
     - shutdown_current row, figure tests
   * - R-7
     - moderate
     - The limiter is a feedback amplifier whose stability row was the project's own and
       had been run at ss and tt only.
     - Row limiter_stability is locked, and the crossings run the limiter bench.
     - limiter_stability, ``make crossings``
   * - R-8
     - minor
     - The README gave the output as 0.360 mV/C x (T + 273.15), while the typical run
       gives a slope of 0.373 mV/C.
     - The datasheet gives the fitted slope and intercept per corner, and the README the
       typical line.
     - ``doc/datasheet.rst``, from the sense runs of the named sign-off run
   * - R-9
     - serious
     - A model taking delta-VBE as ln(8 ibe8 / ibe1) errs by 0.28 C with unequal currents.
     - The model uses ln(8 ibe1 / ibe8), and its fit is tested with unequal currents in
       both orders.
     - ``tests/test_model.py``, model_agreement row
   * - R-10
     - serious
     - The extracted netlist renumbers MOS devices, so decks that read core devices by
       name would fail on the extracted core.
     - The guard reads the bias block's ``itail`` output device, the margins moved to the
       schematic-only bench ``headroom``, and gain and mismatch were run on the extracted
       core before its layout key landed.
     - every DC bench on the extracted core, ``make headroom``
   * - R-11
     - moderate
     - The budget's shares did not add up to the measured sigma, and one 200-sample sigma
       has a standard error near 0.12 C.
     - The shares were measured again with 200 samples each. They add in quadrature to
       2.884 C against 2.924 C measured before the change, and to 2.250 C against 2.445 C
       after it. The target is judged on 400 pooled samples, which give 2.287 C.
     - ``make mismatch-budget``, ``make mismatch-spread``
   * - R-12
     - moderate
     - Larger reference devices at the same current make the reference slower.
     - Devices and current grow together. Gate area, current, mismatch and settling of
       each size are recorded.
     - settling and supply_current rows
   * - R-13
     - moderate
     - The specification asks for a script of the project's own that measures LU.b and
       the wide-line spacing.
     - None. The sign-off's DRC runs both rules from the kit's deck, and the project
       writes no second check of what the sign-off checks. The layout description and
       the README state this requirement as not met.
     - sign-off DRC of the core

The changed plan of this step (64 against 512 npn instances, the wider reference, the
limiter's sense and diode units, the longer emitter current outputs, self-heating and
operating-point guesses, the guard on ``itail``, and the shutdown row) went to one more
reviewer, who got only the requirements and the changed plan and ran scratch simulations
of a copy of the circuit with the reference at four times its first size. Its findings
are R2-1 to R2-4.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - moderate
     - The extraction gives the drawn npn units the kit's self-heating. Every DC run on the
       extracted core printed NaN from the thermal limiter, and with guesses on the npn
       nodes only, one mismatch sample of 400 took 343 s for its operating point and two
       took 125 to 143 s. The row's own 30 seeds took at most 16 s.
     - The decks at fixed conditions find their operating point by a 40 us transient from
       rest, and every npn keeps the kit's self-heating. 200 samples at each of seeds 1001
       and 2002 on the extracted core on commit 4a384d5 all found their operating point,
       each run in 13 to 37 s.
     - mismatch row on the extracted core (30 seeds), 200 samples at seeds 1001 and 2002
       on the extracted core (the design description)
   * - R2-2
     - moderate
     - With the core's layout key, ``make mismatch-budget`` simulated the extracted core,
       whose devices the group patterns cannot name, and failed without the GDS.
     - The budget and the spread run with ``--schematic``, as the specification's row is
       a schematic figure.
     - ``make mismatch-budget``, ``make mismatch-spread``
   * - R2-3
     - minor
     - The shutdown figure, read 1 to 6 us before an en edge at 20 us, mostly measured the
       nodes still charging: 24.0 nA against 0.65 nA of leakage at slow_cold and 0 C, and
       75.1 against 65.5 nA at fast_hot and 70 C.
     - The first enable sequence holds en low until 300 us, so the window reads leakage.
     - shutdown_current row, ``make crossings``
   * - R2-4
     - minor
     - The plan gave 9 to 11 us of settling at slow_cold and 0 C, but the enable bench
       reads 11.5 us there (the en pulse sequence) and 12.7 us at slow, 1.08 V and 70 C.
     - None needed, the row's limit is 20 us. The results give the measured worst case.
     - settling row

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

The landed tree with the drawn core and the model was reviewed by reading it, by a
clean-clone CI run and by runs outside CI at more crossings, codes and supplies. R-14 to
R-18 come from that review. R-19 to R-23 come from the review of the fourth to seventh
steps of the plan, which read the plan and the landed files. The fifth step draws the bias
block and the sixth runs the trim search on transistors, and the rows that name them are
covered there.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-14
     - serious
     - The model's supply term was one slope taken at 1.2 +- 0.05 V, but below about
       1.13 V at typical and 37 C the limiter's pass device is fully on and ``load_gate``
       follows vdd. The model read 1.26 C off at 1.08 V and 70 C, and 0.14 and 0.155 C off
       at codes 0000 and 1111.
     - ``load_gate`` in the model is the lower of its regulated level and vdd less the
       pass device's drop, fitted from bias runs at 1.08, 1.2 and 1.32 V. The bias currents
       have linear and square supply terms, the ratio a quadratic in ``load_gate``, and the
       trim power a term in the logarithm of the width. The model bench prints
       ``supply_error_c`` over 1.08, 1.14 and 1.32 V at code 1000 and codes 0000 and 1111
       at 1.2 V.
     - row model_supply_agreement (0.2 C at typical), tests in ``tests/test_model.py``,
       planted model bug ``dropout_maximum``
   * - R-15
     - moderate
     - At slow_cold the limiter is in dropout, so limiter_stability reads a step that no
       loop answers.
     - The limiter bench prints the pass device's drop before the step (``headroom_mv``)
       and the lowest level of its gate (``drive_mv``). The datasheet gives the supply at
       which the limiter starts to regulate at each corner and temperature.
     - limiter bench, datasheet
   * - R-16
     - serious
     - Every DC deck read the tail current from the bias block's ``itail`` device, which
       extraction renumbers, so every guarded run of a drawn bias block would be void.
     - The guard reads the supply current of the deck's own source and fails under
       22 uA, which separates the references' zero-current state (6.5 to 17.4 uA) from a
       running macro (28.4 to 45.5 uA). R3-1 adds a guard on the tail itself.
     - every guarded bench, guard tests in ``tests/test_figures.py``, and every guarded
       bench of the clean-clone CI run at 8b84295 on both drawn blocks extracted
   * - R-17
     - minor
     - The locked mismatch row said "schematic" while it runs with the drawn core
       extracted.
     - The locked row's text now says that it runs with the drawn blocks extracted. The
       datasheet gives the extracted and the schematic spread.
     - mismatch row, ``make mismatch-spread``
   * - R-18
     - moderate
     - In regulation the output moved 1.25 mV/V at typical and 37 C, about 1.0 mV/V of it
       from ``itail``, which moved 5 %/V.
     - PMOS cascodes under the reference's three mirror outputs and a longer NMOS shield
       above the sparse device give 0.59 mV/V. The aim of 0.4 mV/V was not reached in
       three recorded attempts (the attempts record "Supply rejection in regulation").
     - supply row, the sixth step's trim search at 1.08 and 1.32 V
   * - R-19
     - serious
     - Once the bias block is drawn, ``reference_kick_dead`` no longer reaches the
       simulation, and a deck with guesses on inner nets can read a dead start as a start.
     - The start-up deck sets no guesses. ``reference_kick_dead`` patches the schematic
       and the layout script alike, so LVS still matches and the row bias_startup catches
       it on the extracted block. ``emitter_finger_swapped`` is the bias block's layout
       fault, and the core's two layout patches were made again on the shared helpers.
     - faults ``reference_kick_dead`` (caught at 60.995 us) and
       ``emitter_finger_swapped`` (caught by lvs) in ``signoff/tsense_bias.toml``, in the
       clean-clone CI run at 8b84295
   * - R-20
     - serious
     - A settling time read as the last exit from a band around the record's end gives
       a dead macro about zero.
     - ``settle_us`` reads the whole record after the en edge, a failing value, unless
       the supply current over the last 5 us is at least 22 uA and the output holds its
       0.1 C band for the last 20 us of the record.
     - startup bench on the extracted block, start-up tests in ``tests/test_figures.py``
   * - R-21
     - serious
     - With en low the limiter's npn floated at leakage with the base near vdd, and with
       self-heating on the enable bench stopped at two 70 C crossings.
     - The npn emitters go to vss, the resistor's top opens and the bases are held at vss
       with en low. With self-heating on, the enable bench ran to its end at both
       crossings. The limiter bench at slow_cold and 70 C and two mismatch samples
       stalled until the decks at fixed conditions found their operating point by a
       transient from rest. The schematic's npn now keep the kit's self-heating, as the
       extraction will (the attempts record "En-low state of the limiter's npn").
     - ``make crossings``, model bench at every corner, 200 samples at seeds 1001 and
       2002 on the extracted core, and again with both blocks drawn: ``make -j8
       crossings`` at e277ef7, ``make model-parameters`` at de96418 and ``make
       mismatch-spread`` at de96418 and 2919068, every sample's run within 44 s
   * - R-22
     - serious
     - CI would take 28 to 47 minutes with a third configuration, the drawn block and a
       trim row.
     - The start-up fault moved from the enable bench to the start-up deck. The trim
       search stays a make target (sixth step).
     - CI wall time, 1677 s (28.0 minutes) for the clean-clone CI run at 8b84295 with both
       blocks drawn, the model bench's independent runs at once, and each bench's runs
       bounded in minutes, and 1643 s for the one at 5364ce3 with the trim bench's tests,
       the trim search itself outside CI
   * - R-23
     - serious
     - A trimmed sigma at one supply hides an error that every sample shares, and the
       supply.
     - The trim bench gives each sample's largest trimmed error read with the typical
       fitted line, over 30 to 45 C and 0 to 70 C at 1.2 V and over 30 to 45 C at 1.08
       and 1.32 V after the trim at 1.2 V, and the datasheet states the 0.1 C goal at the
       trim supply only.
     - trim search record (``make trim-search`` at 6fed827, 160 samples on both extracted
       blocks) and the model's record on the same search (``make trimmed`` at cfb5c0b),
       with the trim bench's tests

Review of the fourth step's changed plan
----------------------------------------

The changed plan of this step (the shielded reference outputs, the limiter's en-low
state, the supply-current guard, the start-up deck and the model's dropout) went to one
reviewer, who got only the specification, the changed plan, the kit notes and the locked
rows, and ran scratch simulations of the circuit as built. Its findings are R3-1 to R3-4.
It found the shields' margins at least 0.12 V at every corner and crossing that it ran,
start-up within 15.4 us at six corners and crossings, and no zero-current state of the
shields' bias branch.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - moderate
     - With ``itail`` dead and both references running, the macro draws 29.3 to 29.8 uA
       at fast_hot, so the supply-current guard passes, and the supply row reads 0.34 C
       on an output of 56 mV instead of 126 mV.
     - A second guard reads the diode loads' gate-source drop, ``load_gate`` less the
       mean of the outputs, from nets that survive extraction, and fails under 290 mV.
       Running it is 374 to 453 mV over the corners, crossings and codes 0000 to 1111, and
       with ``itail`` dead 141 to 216 mV.
     - every guarded bench, guard tests in ``tests/test_figures.py`` and
       ``tests/test_model.py``
   * - R3-2
     - moderate
     - With the limiter's mirror output stuck so that the pass device stays on, the
       limiter bench reads no overshoot and the row is met. Only supply_shift catches it,
       at 4.58 C.
     - From 1.2 V up the limiter regulates at every corner and temperature, so there the
       limiter figure fails where the pass device drops under 10 mV (55 to 189 mV with the
       loop, 2.0 to 2.4 mV with it opened). At slow_cold and 1.08 V the loop is in dropout
       and the row reads no loop. The crossings at ss and 1.32 V show the slow loop
       regulating and stable. A second macro at 1.32 V in the limiter deck was tried and
       stalled the operating point at 70 C.
     - limiter row at typical and fast_hot, limiter tests in ``tests/test_figures.py``,
       ``make crossings``
   * - R3-3
     - minor
     - At the limiter's knee (1.11 to 1.15 V) the model's sharp lower line overstates
       ``load_gate`` by up to 4.4 mV, 0.065 to 0.094 C of output, and the supply figure
       sampled only the fitted supplies.
     - ``supply_error_c`` also compares at 1.14 V, a supply fitted by no run. It reads
       0.083 C there at typical.
     - row model_supply_agreement
   * - R3-4
     - minor
     - The committed typical parameters predated the shields, and read the regulated
       slope as 1.13 mV/V against 0.50 mV/V of the transistors.
     - The typical parameters are written again by ``make model-parameters`` on the
       circuit as built. The model_agreement row fits its own parameters at the run's
       corner.
     - ``make model-test`` on the committed parameters, model bench

Review of the bias block's repairs
----------------------------------

The tree with the repaired bias block (commit b55d1e7) was reviewed by reading it, by
waveforms of the enable, limiter and start-up benches at every corner, by a clean-clone CI
run and by runs outside CI at more crossings, supplies and codes and at a new mismatch
seed. R-24 and R-25 come from that review.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-24
     - moderate
     - Three quarters of the supply shift is the limiter's dropout, and its set point
       spreads from 1.08 to 1.17 V over the corners, so a part trimmed at 1.2 V reads about
       1 C off at 1.08 V and limiter_stability reads no loop at slow_cold.
     - None while the bias block is drawn and the trim search is built. The datasheet
       gives the set point at each corner and temperature. A set point that follows the
       core's own need is a later change.
     - supply bench, datasheet, and the sixth step's trim search record, not yet made
   * - R-25
     - moderate
     - The margins of supply current, shutdown current, settling and mismatch had shrunk
       to 10 to 25 %, and the drawn bias block adds capacitance to every bias net.
     - The layout description gives these rows before and after the bias block's layout
       key, and where each change comes from. The start-up sense nodes' wiring was cut
       after it had slowed settling by 2.8 us (design notes, "Start-up slowed by the sense
       nodes' wiring").
     - the clean-clone CI run at 8b84295, ``make -j8 crossings`` at e277ef7

Review of the drawn bias block and the trim search
--------------------------------------------------

The tree with both blocks drawn and the trim search recorded (commit 3788466) was reviewed
by a clean-clone CI run, by reading the bias block's layout, its extraction, the start-up
waveforms, the trim record and the pending list, and by runs outside CI at crossings,
supplies, codes and a mismatch seed that the project had not used. The plan's steps for
the macro drawn whole and for a limiter set point that follows the core then went to one
reviewer who had no part in them. R-26 to R-34 come from these reviews. R-29 to R-32 belong
to the step of the limiter's set point, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R-26
     - moderate
     - The mismatch row's 30 fixed seeds read 2.47 C on the extracted blocks, 18 % under
       the limit, against 2.11 to 2.25 C from 200 samples at each of three other seeds.
       The row's figure sits high by the draw of its seeds, and the datasheet did not
       show it.
     - The datasheet gives the row's figure and the spread of 400 other samples side by
       side, each with its margin and its run. The row is unchanged.
     - ``make mismatch-spread``, the datasheet's mismatch table
   * - R-27
     - moderate
     - ``make`` on a fresh clone stopped in every bench, because only ``make test`` built
       the layouts that the benches extract.
     - The typical target builds the layouts first.
     - the README's two commands on a clean clone
   * - R-28
     - moderate
     - A charge-redistribution ADC resets its 2 pF capacitors between samples. With
       about 45 kOhm at each output and only the pair's current to pull it down, the
       output takes about 1 us (estimate) to return within 0.1 C, and no figure told the
       ADC's designer.
     - A sampling bench resets both loads to vss for 100 ns and reconnects them, and the
       datasheet gives the time back within 0.1 C at each corner and temperature.
     - sampling bench, its figure's tests
   * - R-29
     - serious
     - With ``load_gate`` forced at a fixed 1.32 V supply at typical and 37 C, outp - outn
       moves 10 to 6 mV/V over 0.98 to 1.30 V with the tail current flat. A third of it
       is the loads' body effect and the rest the pair's unequal drains. Below the set
       point ``load_gate`` follows vdd, and the set point rises with temperature while
       the core's need falls. Some mismatch samples are trimmed in dropout at 1.2 V and
       read up to 0.87 C high at 1.32 V.
     - A set point that follows the core's need with a small mismatch spread, and the
       core's sensitivity to ``load_gate`` cut where that costs no headroom.
     - not yet built, the step of the limiter's set point
   * - R-30
     - serious
     - With the bias block drawn, the supply sweep at ff, 1.2 V, 70 C and bcs finds no
       operating point within its bound, as at the two crossings of the pending list,
       and a top level that simulates the macro would meet the same stall.
     - The new limiter's operating point is checked at every corner and crossing, and
       the pending row closes.
     - not yet built, the step of the limiter's set point
   * - R-31
     - serious
     - At ss, 1.08 V and code 1111 the one-unit pair keeps 94 mV against 70.6 mV of 3 UT at
       0 C and 105 against 88.7 mV at 70 C, with ``load_gate`` already 4 mV under vdd. A
       set point that regulates there has a window of 16 to 23 mV, and a 28 mV sigma of
       set-point mismatch would leave about half the slow parts in dropout and push the
       rest under 3 UT.
     - The set point follows process and temperature with a spread of a few mV, or the
       core widens the window. A recorded run of the headroom and limiter benches on 200
       mismatch samples at slow_cold, 0 and 70 C and code 1111 holds every sample to 3 UT
       and to the pass device's least drop.
     - not yet built, the step of the limiter's set point
   * - R-32
     - serious
     - The limiter figure checks the pass device's least drop only from 1.2 V, so at
       slow_cold and 1.08 V a limiter in dropout reads a swing near zero and passes.
       Once the set point is meant to regulate at 1.08 V, dropout there would pass.
     - The least-drop check applies at every supply where the datasheet claims
       regulation, with a known-answer test in which a dropout record there fails.
     - not yet built, the step of the limiter's set point
   * - R-33
     - moderate
     - Each block script writes the kit's PCells as plain cells numbered in its own order
       (``nmos$1``). Reading both GDS files into one layout joins the cells of equal
       names, so a core device would take a bias device's shapes, and DRC and LVS fail
       inside kit devices.
     - The macro script renames a clashing cell of the second file on reading, and checks
       that each block's cell in the macro holds the kit cells of the block's own GDS by
       name and drawn size.
     - ``make layout``, drc and lvs of the macro in ``signoff/tsense_macro.toml``
   * - R-34
     - moderate
     - The plan aimed CI at 35 minutes with the macro's configuration, while the
       specification asks for 30. CI took 23 min 39 s at 3788466, and one flat extraction
       with nine start-up runs should add 2 to 3 minutes (estimate).
     - The aim stays at 30 minutes, and the clean-clone time is measured with the macro's
       configuration in place. The three smaller configurations run beside the macro's
       rows. The run at ea1f24d took 43.8 minutes on a machine where the same rows took
       about twice as long as at 8b84295, so the aim is not met there.
     - the clean-clone CI run's wall time in the README
