Design review of the mini-DAC plan
==================================

The plan was broken on purpose before any design work. Each finding below gives the failing case, how bad it was,
what changed, and which test or run now covers it. Where the covering test does not exist yet, the row says so and
names the part that brings it. The last section holds the cases of the second reading of the plan.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Cutting the series pair between ladder nodes 2 and 3 to one unit leaves every step positive (smallest
       0.76 LSB), so a fault that must break monotonicity could never be caught.
     - serious
     - Every ladder unit is two parallel fingers of half width, so the weight-4 branch is itself a pair. Cutting it
       to one finger gives a step of -1.2 LSB from code 3 to 4. The series cut stays as a second fault on DNL.
     - ``test_ladder_devices`` checks two fingers a unit. The ``pair_cut`` fault fails ``spec:dnl`` (2.24 LSB at
       tt) and ``spec:monotonic`` (every one of 90 samples), and ``series_cut`` fails ``spec:dnl`` (2.90 LSB), in
       ``signoff run`` in CI.
   * - R2
     - With calibration word 0 no branch of the calibration ladder reaches the gate net, IREF has no DC path and
       the output sinks 15 to 25 uA.
     - serious
     - The coarse calibration ladder's termination goes to the gate net, so the fraction is (c + 1)/32. The
       digi-MOS brings its termination out on its own pin ``T`` so that dac5 can make that connection.
     - ``test_dac5_branches_go_where_the_plan_says`` checks that the calibration termination of ``dac5`` drains
       into ``IREF``, and the staircase bench's search runs every word from c = 0 in CI. The Verilog model's tests
       do not exist yet (``release:view:verilog``).
   * - R3
     - 510 bench runs at 8.3 s each take 44 minutes on two cores before DRC, LVS, extraction and the tests.
     - serious
     - Benches step codes and calibration words with ``alter`` on the bit sources (4.3 s a run), and the budget
       is recounted with every step.
     - Both benches step words and codes with ``alter``. One staircase run on the extracted ``dac5`` takes 7.4 s of
       one core with the model load; the README records the time of a whole ``.ci/run`` with the staircase rows
       and their faults. The compliance and drift benches are not written yet.
   * - R4
     - The LSB branch and the termination sit at the highest ladder node and had only 3.2 to 3.5 UT at ss_cold
       with VCAS at 0.70 V. At IOUT = 0.25 V the output cascode leaves saturation at tt and ff_hot.
     - moderate
     - The headroom rule is stated for the LSB branch and the termination at every corner. The sizing study sets
       VCAS (about 0.72 V) or widens the one-unit cascodes. The compliance figure at 0.25 V is credited to the
       ladder unit.
     - ``python -m jestile.study.bias`` sets VCAS to 0.74 V: every LSB and termination unit keeps 4 UT at 10 and
       100 nA full scale at every corner, with D at 0.9 V and at 0.25 V; at 0.70 V the LSB unit at ss_cold and
       100 nA keeps 69.5 mV against 80.4 mV, as found. With D at 0.25 V the output cascode is out of saturation
       at five of the six points, so the compliance row rests on the ladder unit (``doc/sizing.md``, VCAS).
       ``tests/test_bias.py`` tests the rule at 4 UT and one millivolt short of it. The compliance bench measures
       at most 0.62 % over 0.25 to 1.6 V at the three corners for both variants in CI.
   * - R5
     - With 6 um output units and 3 um calibration units a word found at 27 C moves the full scale from 100.5 nA
       to 112.8 nA at -40 C and 92.9 nA at 85 C.
     - moderate
     - Both ladders use one unit length, and the sizing study picks the calibration unit width for area against
       drift. The stretch row ``cal_holds`` measures it.
     - ``python -m jestile.study.bias`` picks a 4 x 6 um calibration unit, whose current ratio to the output unit
       moves 1.28 % over -40 to 85 C against 2.57 % for 3 um (``doc/sizing.md``, Calibration unit width). The
       drift bench gives the stretch row ``cal_holds`` at most 2.32 % (coarse) and 1.90 % (fine-trim) over 30
       samples at tt in CI, under the 3.23 % of one LSB.
   * - R6
     - A 6 um ladder biased from one gate voltage spreads by 0.546 element sigmas (4.5 bits) on one die, better
       than the coarse calibrated figure, so the seed paper's 47 % cannot appear from local mismatch alone.
     - moderate
     - The expected one-die figures are stated, and the array study adds arms for a per-cell reference mirror, a
       gradient, small units and one gate voltage across corners.
     - The uncalibrated bench prints the stretch row ``uncalibrated_spread`` on the extracted digi-MOS in CI, and
       the array study runs every arm on extracted rows of 20 ladders in CI (``doc/array.md``, run A20: 0.78 %
       sigma at full scale, 4.4 bits).
   * - R7
     - A 6-bit calibration ladder has 17 units, not 16, and its fixed half branch needs 32 cascode units.
     - moderate
     - The area table has a fine-trim column, about 100 um2 larger.
     - The fine-trim ``dac5`` draws the 17 units and the 32-unit cascode of the fixed branch in 2347.0 um2 and is
       signed off in CI with its own area row; ``test_fine_trim_wires_its_first_branch_to_the_gate_net``.
   * - R8
     - At 1 uA full scale the MSB unit is in moderate inversion and the step from 15 to 16 is +1.55 LSB.
     - moderate
     - DNL is quoted for 10 to 100 nA full scale, and the 1 uA figures are reported as measured.
     - ``python -m jestile.study.sizing_study`` gives the step from 15 to 16 of the chosen ladder as +0.014,
       -0.065 and +1.534 LSB at 10 nA, 100 nA and 1 uA full scale (``doc/sizing.md``, DNL against full scale).
       The staircase bench gives 1.35 to 2.23 LSB of DNL over 20 samples at 1 uA and tt, reported as measured in
       the README.
   * - smaller
     - The monotonic margin at ff_hot is 3.35 sigma, not 3.7.
     - minor
     - The budget table was corrected.
     - The sizing study finds 3.32 sigma at ff_hot for the chosen 6 um unit and 0.84 series factor, counting the
       ladder model's error (``doc/sizing.md``). The staircase bench finds every one of 30 samples monotonic at
       each corner on the extracted ``dac5``.

Second reading of the plan
--------------------------

These cases came from reading the plan and the specification. Each was run in the shortest simulation that shows
it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - S1
     - The series units are narrowed to 0.85 of the unit width to cancel an uneven split seen in the kit's
       models. Under the textbook weak-inversion law, in which the current follows exp(-Vs/UT) with gate and
       bulk fixed, equal units split exactly, and with 0.85 the branches carry 52.7, 24.9, 11.8, 5.5 and 2.5 %
       of the total, a DNL of +1.54 LSB at the step from 15 to 16. If silicon follows that law, every cell fails
       the 0.5 LSB limit while every simulation passes.
     - serious, open
     - The arithmetic holds: ``python -m jestile.study.source_law --a 1.0 0.8408 --s 1.0 0.85`` gives +1.540 LSB
       for s = 0.85 and 0 for s = 1, for any source coefficient, because a law of the form f(Vs) - f(Vd) keeps the
       ladder linear. The kit does not follow that form. ``ngspice -b benches/source_law.sp`` (tt, 27 C, drains
       at 0.9 V) fits a source coefficient of 0.84 (0.78 near Vs = 0, 0.89 near 150 mV), and the kit's ladder of
       equal units gives -1.13 LSB, with the MSB at 48.0 %. A scratch solve with a source-referenced form,
       exp(-a Vs/UT)(1 - exp(-Vds/UT)), came within 0.2 LSB of the kit's split (that script is not kept), so the
       narrowing cancels the model's own source and drain asymmetry. It does so only near 0.2 V drains: with
       drains at 0.9 V the same 0.85 ladder gives +0.63 LSB at tt, and with the deck's ``.lib`` section and
       ``tempc`` changed, +1.39 at ss (-40 C) and +0.12 at ff (85 C). No simulation with the kit can tell which law
       silicon follows. The choice of the series factor moves to the sizing study, which must report DNL under
       both laws and at the drain voltage that the cascodes set. The suggested fix, a trimmable strip on each
       series unit joined by a metal option and chosen from a measured test ladder, is not built.
     - Open item ``release:study:sizing``. The sizing study reports both laws: the kit's ladder laws balance at a
       series factor of 0.84 at tt (+0.143 and -0.282 LSB at ss_cold and ff_hot), and the symmetric law gives
       +1.654 LSB with 0.84 (``doc/sizing.md``, Output unit and series factor). ``tests/test_source_law.py``
       holds the hand solution of the 52.7 % split and the independence from the source coefficient.

Found while building the digi-MOS
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - B1
     - With VCAS at 0.72 V and 1 uA full scale, the uncalibrated bench puts the branch drains at about 0.167 V
       while the last ladder node sits at 0.10 V, so the upper shunts leave saturation. Full scale falls to
       92.6 % of the target and the step from 15 to 16 is about +1.3 LSB
       (``signoff sim signoff/dac5.toml uncalibrated --schematic --samples 0 --at ifs=10,1000``).
     - moderate, fixed in the benches
     - The stretch rows ``hold_*`` run at 1 uA. VCAS must rise to about 0.85 to 0.9 V there, or follow the
       reference current. The sizing study sets it.
     - ``python -m jestile.study.bias`` finds that 1 uA needs VCAS = 0.83 V, and the cell keeps 0.74 V for 10 to
       100 nA; the staircase bench applies 0.83 V above 500 nA full scale. Even there the LSB unit at ff_hot keeps
       120.9 mV against 4 UT of 123.5 mV with D at 0.25 V.
   * - B2
     - Magic's latch-up rule (LU.2, n-diffusion within 15 um of a P+ tap) failed on the first drawing, whose
       only tap was the guard ring.
     - minor, fixed
     - The tiler puts a P+ tap strap across the cell between rows, so no diffusion lies more than 10 um from a
       tap.
     - The Magic DRC of ``signoff run`` in CI.
   * - B3
     - The plan gives 0.546 element sigmas for the spread of a ladder under one gate voltage. That is the spread of
       the whole ladder current; the output at code 31 leaves out the termination and spreads by 0.561.
     - minor, open
     - The figures are stated in ``doc/ladder_mc.md``; the conclusion of finding R6 does not change.
     - ``tests/test_ladder.py``, whose case on the plan's 0.546 at the output is a listed miss.
   * - B4
     - The plan's current ratio of a 6 um output unit over a 3 um calibration unit, 2.29 at 27 C and 2.36 at
       -40 C, is not what the kit gives for two-finger units: 2.20 and 2.15, falling with cold where the plan's
       rises.
     - minor, open
     - The calibration unit is now 4 um wide and its ratio is taken from the kit (``doc/sizing.md``).
     - ``tests/test_bias.py``, whose case on the plan's ratios is a listed miss.
   * - B5
     - The plan's weak-inversion figures at tt, n of about 1.61 and a source coefficient of 0.79, are near the
       kit's only in part: the kit's unit gives n = 1.636, and a source coefficient of 0.84 over 0 to 150 mV
       (0.78 near 0 mV, 0.86 near 100 mV).
     - minor, fixed
     - The sizing uses the figures measured at each corner (``python -m jestile.sizing``).
     - ``tests/test_sizing.py`` compares the fitted n and coefficient with two points of the same sweep.

Review of the dac5 layout plan and the series option
----------------------------------------------------

The plan's layout rules, area table and switched series option were reviewed after the first digi-MOS was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The area table summed W x L of the ladders (504 and 367 um2), not their footprint. At 6.28 um a slot and rows
       of 3.62 and 2.62 um the fingers alone take 727 and 527 um2, so fine-trim came to 2420 to 2700 um2.
     - serious
     - The table was rebuilt from slots and row heights, cascodes are drawn as few wide fingers, and both variants
       were floorplanned before drawing.
     - The area row of ``dac5`` in ``signoff run`` in CI: 1946.1 um2 for the coarse cell. The fine-trim ``dac5``
       measures 2347.0 um2 in its own signoff run in CI.
   * - L2
     - A unit's two fingers share a drain, so only one unit a row can straddle the axis, and a gradient of 0.1 mV/um
       leaves about 0.29 LSB with the best shared-drain placement, not the 0.006 LSB first claimed.
     - moderate
     - The series elements are drawn as their two units in point symmetry, the shunts from the centre outwards by
       weight, and the ladder model reports the systematic DNL of the drawn placement.
     - ``python -m jestile.gradient`` gives +0.161 LSB at most along the rows and -0.072 across them for the output
       ladder of ``dac5`` (``doc/layout.md``, Gradient); ``tests/test_gradient.py`` holds a closed-form solve.
   * - L3
     - A ``dac5`` with the metal link set to the long-device law steps by -1.66 LSB at 15 to 16 in the kit's models,
       so it could never pass a whole signoff run.
     - moderate
     - A switch with gate ``LAW`` in series with each option finger replaces the metal link, so one layout holds
       both settings and signoff runs it with ``LAW`` low.
     - The LVS of ``dac5`` in CI, with the eight option switches; the two-by-two table of ``doc/sizing.md`` (run G).
   * - L4
     - A chain of cascode fingers ends on its drain at both sides only for an even count, so the one-unit cascodes
       leave one switch without a shared diffusion.
     - minor
     - Every switch pair and cascode is an island of its own; the branch's common node is a short met2 track over
       the driver row, so no chain and no jumper is needed.
     - The LVS of ``dac5`` and ``digimos5`` in CI.
   * - L5
     - Plain ngspice with the whole kit library spends 14 s before its first operating point, which would make
       580 runs take 68 minutes on two cores.
     - moderate, answered
     - Under signoff the uncalibrated bench ran 30 samples in 33 s on two cores, load included.
     - The CI time recorded in the README; the staircase budget is rebuilt with the staircase bench.

Found while drawing dac5
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - D1
     - The first digi-MOS took 2414.5 um2 for one ladder at a gate density of 0.20, so two ladders would take about
       5150 um2 against the 2500 um2 area row.
     - serious, fixed
     - Pitches at the kit's minimum, a shared comb between the two rows of a ladder, tracks over the fingers,
       verticals over the gates and drivers under their branches: ``dac5`` holds both ladders in 1911 um2 of ring
       box at a gate density of 0.51.
     - The area row in CI; ``python -m jestile.layout.report`` (``doc/layout.md``, run R).
   * - D2
     - In the first digi-MOS each element was one block in bit order, so a gradient of 0.1 mV/um along the rows
       moved the step from 15 to 16 by +0.89 LSB.
     - moderate, fixed
     - As L2.
     - ``tests/test_gradient.py`` holds the drawn figure.
   * - D3
     - With the cascodes drawn as wide fingers the branch drains no longer sit at one voltage: at tt and 100 nA
       the LSB drain is 3.9 mV above the MSB drain. The drain law's slope of about 11 %/V makes that 0.04 % of the
       MSB current, under 0.01 LSB.
     - minor, open
     - Left as drawn.
     - ``tests/test_bias.py``, whose case on drains within 3 mV is a listed miss.
   * - D4
     - With ``LAW`` high the kit's models put the step from 15 to 16 at -1.43 to -1.87 LSB, so that setting is not
       monotonic in simulation.
     - by design
     - ``LAW`` high serves silicon that follows the symmetric law; benches and signoff hold it low.
     - ``doc/sizing.md`` (run G).
   * - D5
     - The calibration ladder, in bit order and with 4 um units, keeps 2.77 sigma of monotonic margin at ff_hot and
       moves by +1.16 LSB at 15 to 16 under a gradient of 0.1 mV/um along its rows.
     - minor, open
     - Its steps set only the calibration word's steps, which the staircase bench measures.
     - ``doc/sizing.md`` (run G) and ``doc/layout.md`` (run D).

Found while building the array
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - A1
     - The digi-MOS of 3 um units failed LVS: ``VCAS`` was joined to ladder node 3, because the cascode comb's
       contact, placed 0.4 um right of the driver row, landed on the met1 vertical that brings node 3 down to its
       option switch. In the 6 um cells the ladder rows end short of that place, so nothing crossed it.
     - serious, fixed
     - The router moves the contact right until it is 0.48 um clear of every vertical that crosses the comb.
       ``dac5`` and ``digimos5`` of both variants are unchanged, shape for shape.
     - LVS of ``row_small`` in ``make array`` (CI).
   * - A2
     - A row of blocks fed only through its shared guard ring rises above its feeds with the row's current: 69 uV
       for 50 digi-MOS ladders (``doc/array.md``, run B) and 0.66 mV if the same ladders stood side by side, where
       the ring carries the current 119 um a block (``ring_drop`` with a pitch of 118.6 um and 11.2 um across; no
       such row was drawn). A rise of 1 mV moves a weak-inversion current by 2.3 %.
     - moderate, fixed
     - Rows are stacked so that the current runs along the short side of each block, ``VSS`` is fed at both
       ends, and the tiler refuses a row that rises more than 100 uV (``doc/array.md``, run B: 98 uV at 60 digi-MOS
       ladders, 104 uV at 62).
     - ``tests/test_array.py`` (the closed form of a row fed at both ends, a row just past the limit).
   * - A3
     - On one die the coarse calibration step (about 3.7 % of full scale) is wider than the local spread of a
       pair, so every coarse pair of the 20-ladder row keeps word 26, and 19 of the 25 pairs of the 50-ladder row,
       and calibration corrects little there.
     - by design
     - The coarse range is for the spread between dies and temperatures (arm (f): 8.3 to 383 nA on one held gate
       voltage); the fine-trim step spreads the words over 15 to 17.
     - ``doc/array.md`` (runs A20 and A50).

Third review: own checks, the open list and the CI budget
---------------------------------------------------------

The third review ran the project's own checks on bad input (probes on main at 7a50fe9), read the documents against
the drawn cells, and recounted the CI time. The figures themselves held. Each case was written as a test before the
mend.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - T1
     - ``jestile.parity`` left out every finger whose source and drain are one net, so an extra device planted in
       the netlist (``XM99 d4 B4 d4 VSS ... W=3``, or one with its bulk on a signal net) still matched uniquely.
     - serious, fixed
     - Only the lines that the netlister writes for the placement's islands of role ``dummy`` are left out, and
       their count must be two a ladder row (4 in ``digimos5``, 8 in ``dac5``).
     - ``tests/test_schematic.py``: ``test_planted_shorted_finger_fails``,
       ``test_shorted_finger_on_signal_bulk_fails``, ``test_missing_dummy_fails``, ``test_extra_dummy_fails``.
   * - T2
     - One finger 1.3 % too wide passed, because the kit's netgen setup allows 1 % on the merged width of parallel
       fingers.
     - moderate, fixed
     - The check compares the finger lists itself: each finger's width and each group's total width within 1 nm,
       and equal finger counts. The README states the limit.
     - ``test_finger_wide_by_one_percent_fails``, ``test_finger_width_limit`` and ``test_total_width_limit`` (0.9
       and 1.1 nm), ``test_finger_count_is_compared``.
   * - T3
     - ``jestile.fom`` printed negative bits with exit 0 for a negative current in one sample and for one sample
       printed in amperes among samples in percent, and skipped a file named like a sample folder.
     - serious, fixed
     - A current more than 0.1 % of full scale below zero, a last code more than a factor of two from the full
       scale in any one sample, and a stray file are refused.
     - ``tests/test_fom.py``: ``test_reader_fails_on_bad_runs`` (cases ``negative_current``, ``amperes_one``,
       ``stray_file``, ``full_scale_one_high_outside``, ``full_scale_one_low_outside``) and the cases just inside.
   * - T4
     - ``jestile.study.array read`` accepted a log with ngspice error lines and read a seed-1 run as seed 7.
     - moderate, fixed
     - Error lines, checkvalid warnings and aborted simulations are refused. ``run`` writes the seed into every run
       folder and ``read`` refuses a missing or other seed. The fixture was regenerated with its seed (same report).
     - ``tests/test_array.py``: ``test_log_with_an_ngspice_failure_fails``, ``test_read_with_another_seed_fails``,
       ``test_part_without_a_seed_file_fails``, ``test_command_refuses_another_seed``.
   * - T5
     - The array study's second computations passed a negative copies sigma, a negative residual, and NaN, an empty
       set or a sign flip in the slopes, and ended in a traceback for ``agreement(1.0, inf)`` or a negative forced
       total.
     - moderate, fixed
     - Each is refused with one line and exit 1.
     - ``test_copy_sigma_refuses_copies_that_are_not_positive``, ``test_negative_or_nan_residual_fails``,
       ``test_non_finite_slope_fails``, ``test_no_slopes_fail``,
       ``test_slopes_against_a_slope_voltage_that_is_not_positive_fail``,
       ``test_agreement_refuses_infinite_and_far_apart_figures_with_a_message``,
       ``test_command_refuses_an_impossible_sign``.
   * - T6
     - ``jestile.fom`` could not read a run with fresh seeds (``signoff sim ... --seed S --samples 30``) and stopped
       at the first folder of another full scale.
     - moderate, fixed
     - ``--seeds-from-run`` takes the seeds from the folders and asks for exactly ``--samples`` of one draw, and
       ``--at`` reads one full scale at a time.
     - ``test_reader_takes_the_seeds_from_the_run``, ``test_fresh_reader_fails_on_bad_runs``,
       ``test_one_full_scale_at_a_time``, ``test_real_fresh_run`` on a committed run of three fresh samples.
   * - T7
     - ``jestile.gradient`` took the bit count from the highest shunt present, so a ladder missing its top bit read
       as a 4-bit ladder.
     - moderate, fixed
     - The bit count comes from the configuration, and a missing or extra bit is refused.
     - ``tests/test_gradient.py``: ``test_command_refuses_an_output_ladder_short_of_a_bit``,
       ``test_command_refuses_an_output_ladder_with_an_extra_bit``.
   * - T8
     - ``doc/layout.md`` placed the ``IREF`` label on the spine contact. It sits on a met2 track of the driver row.
     - minor, fixed
     - The layout report gives where each label sits, read from the GDS.
     - ``doc/layout.md``, Routing.
   * - T9
     - The README gave the CI limit as 60 minutes.
     - minor, fixed
     - The project's budget is 90 minutes on two cores, and the README says so with the time of a named run.
     - README, Set-up and use.
   * - T10
     - The new lock adds the stretch rows ``cal_range`` (bench parameter ``iref_pct``) and ``dnl_range``, and the
       staircase bench had no ``iref_pct``, so ``signoff sim`` refused the deck.
     - moderate, fixed
     - The lock is copied, and the three dac5 benches scale ``IREF`` by (1 + ``iref_pct``/100).
     - ``tests/test_calibration_search.py``: ``test_iref_line_uses_the_offset`` and
       ``test_reference_offset_moves_the_word`` (25 % low finds word 19, 25 % high ends at word 31), and the
       ``lock`` check of every ``signoff run``.
   * - T11
     - Unmet stretch rows stood in the open list only under ``release:stretch:*``.
     - minor, fixed
     - ``signoff/pending`` holds one row for each unmet stretch row with its best figure: ``precision4`` of the
       coarse cell, ``dnl_mc`` of both, ``cal_range`` of the coarse cell (25 % high) and ``dnl_range``.
     - ``.ci/run`` prints the list.
   * - T12
     - CI took 45 to 52 minutes on two cores with dac5 alone, against the plan's 50 minutes for dac5 and 90 for
       all blocks. A staircase run spent 32 of its 64 operating points on the calibration search, and every
       operating point tried a plain Newton solution that always failed before gmin stepping.
     - serious, fixed
     - ``digimos5`` and its uncalibrated bench are signed off in the coarse run only. The three dac5 benches find
       the calibration word by bisection and read the words beside its bracket (6 to 8 operating points), and skip
       the plain Newton attempt. On the 131 staircase runs of each variant at 7a50fe9 the new deck kept every
       word and printed the same currents. A dip of the calibration ladder deeper than one step, more than two
       words from the bracket, would be missed.
     - ``tests/test_calibration_search.py`` (steps back on both sides of the bracket; the deep dip is a listed
       miss), ``test_digimos_is_drawn_the_same_from_both_variants``, and the CI time in the README.

Pins at the boundary
--------------------

A review that rendered the signed-off ``dac5`` and tried a via landing on every pin found that a chip could not wire
to it. These are that finding and the cases met while mending it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - P1
     - Every pin was labelled inside the closed guard ring, on met1 gate pads and met2 tracks. The met2 ``LAW``
       line ran at the height of the bit pads and over 16 of the 20 bit pins (18 in fine-trim), and ``IOUT`` was a
       0.14 um track in a bundle at 0.34 um pitch that takes neither a via2 nor a via1 landing. The array
       experiment relabels ports and never wires to them, so nothing caught it.
     - serious, fixed
     - Every port is a met3 pin on the bottom edge over the ring (``doc/layout.md``, Pins). ``LAW`` joins its pads
       in met4. The first wrappers, ``dac5_wired`` and ``digimos5_wired``, wired every pin straight down to their
       own edge; routed wrappers replace them (case P9).
     - Signoff's DRC and LVS of the routed wrappers in CI; the ``pins_blocked`` fault (the ``LAW`` line drawn back
       in met2 over the pads) fails ``lvs`` of ``dac5``; ``tests/test_pins.py``.
   * - P2
     - ``IOUT`` runs between ``IREF`` and ``DUMP`` over its whole length in the driver row, so at the 0.34 um
       track pitch a via2 pad (0.28 um across) comes 0.13 um from both neighbours, under the kit's 0.14 um.
     - moderate, fixed
     - The driver row's tracks are 0.35 um apart. Its height is set by the 2 um cascode fingers, so the cell's box
       does not change.
     - Signoff's DRC of ``dac5``; ``test_search_keeps_met2_clear_of_other_nets`` holds the clearance at its limit.
   * - P3
     - In a digi-MOS of 2 or 3 bits the termination pin ``T`` found no place: its one column lies under driver-row
       tracks of other nets, so a via stack on it would touch them.
     - moderate, fixed
     - A port with a lone column in the driver row gets a 1.5 um track beside it, and its via2 lands there.
     - ``test_every_bit_count_places`` (2 to 8 bits) builds the digi-MOS with its pins.
   * - P4
     - Magic's ``lef write -hide`` puts obstruction rectangles on ``nwell`` and ``pwell`` into the LEF, although
       the cell draws no well.
     - minor, fixed
     - The obstructions are now written from the layout (case P6), on li1 to met5 only.
     - ``test_committed_lef_obstructs_every_metal_over_the_whole_cell``.

The abstract and the routed wrapper
-----------------------------------

The fourth review rebuilt both variants, compared each LEF abstract with its layout by area, and routed the
committed abstracts in OpenROAD against the kit's hd technology LEF, with IO pins above the cell. OpenROAD reached
every pin, but the abstract was short in four ways and the straight wrappers proved no more than the cell's own DRC.
Cases P5 to P9 are its findings, and P10 to P14 were met while mending them. The figures of the routes are run W of
``doc/layout.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - P5
     - No pin had a direction or use. OpenROAD read all 26 pins of ``dac5`` as input signals, ``VSS`` and ``DUMP``
       included, and routed ``VSS`` as a 0.3 um signal wire.
     - serious, fixed
     - ``lef/lef.tcl`` sets each pin's class and use before ``lef write``: ``VSS`` ground, ``DUMP`` power,
       ``IOUT`` output and ``IREF`` and ``VCAS`` input, all three analog, every other pin an input signal.
     - ``test_committed_lef_has_every_port_with_its_direction_and_use`` reads them back from every committed LEF;
       ``test_lef_with_a_wrong_direction_or_use_fails``.
   * - P6
     - The abstract left the cell open above met2: met3 was obstructed over the drop band only, met4 over the
       ``LAW`` line, met5 nowhere. With IO pins above the cell OpenROAD routed 21 of 26 nets straight over the
       ladders.
     - serious, fixed
     - The obstructions are rewritten from the layout: li1, met1, met2, met4 and met5 over the whole cell, pin row
       included, and met3 over the whole cell but the pin shapes, which they meet. No layer is left open, so no
       shield is drawn.
     - ``test_committed_lef_obstructs_every_metal_over_the_whole_cell``; the ``abstract_open`` fault (the
       obstructions cut back) fails ``make check-route`` in signoff's faults check in both variants, and
       ``test_an_abstract_open_above_met2_lets_the_route_cross_the_cell`` routes it.
   * - P7
     - Five pieces of met3 in each ``dac5`` (0.824 um2) and six in ``digimos5`` lay under no pin and no
       obstruction: the top 0.305 um of the current and supply drops, over their via2, which Magic's pin shapes
       leave out, and ``LAW``'s 0.5 um via3 pad beside its 0.34 um pin, where a wire that the abstract
       allows lands 0.22 um from real metal. Signoff's ``lef`` check printed 0 such pieces, because it takes metal
       within two spacings of a pin or obstruction as covered, so it does not see metal that sticks out beside a pin
       into open space.
     - moderate, fixed; signoff's miss open
     - Each pin is now all of its net's met3, and ``LAW``'s pin is as wide as its pad, so the two are one rectangle.
       An own test stands in for that part of signoff's check, and the open list keeps a ``tool:`` row for it.
     - ``test_committed_lef_covers_every_piece_of_metal`` (the layout's metal on li1 to met5 minus every PIN and
       OBS rectangle, by area, must be empty for every committed LEF), with the planted cases
       ``test_metal_left_outside_every_pin_and_obstruction_is_found`` and
       ``test_metal_under_a_cut_back_obstruction_is_found``; ``jestile.views.lef`` refuses such an abstract;
       ``test_every_pin_covers_all_of_its_met3``. The row ``release:view:lef-cover`` of ``signoff/pending``.
   * - P8
     - The layout's box was 119.395 by 16.30 um against a SIZE of 119.135 by 16.04 um: the ring's implant, and the
       pwell obstruction that Magic wrote from it, stuck out 0.13 um on every side, so two cells abutted by SIZE
       overlapped their implants.
     - moderate, fixed
     - The cell's boundary lies 0.135 um outside the ring's tap, the implant is drawn out to it and every pin reaches
       it. Cells abutted by their boundaries merge their implants and keep the kit's 0.27 um between their taps.
       The cell box grows by 1.4 um2 (``doc/layout.md``, Area).
     - ``test_every_drawn_layer_lies_inside_the_boundary``, ``test_every_pin_touches_the_bottom_edge``;
       ``jestile.views.lef`` refuses a layout that reaches past SIZE
       (``test_rewrite_refuses_a_layer_outside_the_boundary``).
   * - P9
     - ``dac5_wired`` carried each pin straight down 2 um at its own width, which the cell's own DRC already shows.
       OpenROAD reached the pins with wrong-way met3 stubs, jogs and via3s below the cell, shapes never checked
       against the real layout. A layout patch does not change the committed LEF, so a route cannot see
       ``pins_blocked``.
     - serious, fixed
     - Routed wrappers: OpenROAD routes every pin from IO pins on the far edge against the committed LEF, KLayout
       merges the route with the cell's GDS, and signoff's DRC and LVS hold ``dac5_routed`` in both variants and
       ``digimos5_routed`` in the coarse run. ``make check-route`` refuses route metal inside the cell beyond its
       pins, a pin without a wire and a placed cell that differs from its GDS. ``pins_blocked`` fails ``lvs`` of
       ``dac5``.
     - Signoff's ``drc`` and ``lvs`` of the routed wrappers and ``make check-route`` in CI (run W: no violations,
       2689, 1693 and 3120 um of wire); ``tests/test_routed.py``.
   * - P10
     - KLayout's LEF/DEF reader places the foreign cell at the component's location and leaves out the macro's
       ORIGIN (1.455, 15.275 um), so every route landed beside its pin; the first merge failed the check with 26
       pins without a wire.
     - serious, fixed
     - The merge moves the instance to the location plus the ORIGIN, after checking that KLayout put it at the
       location.
     - ``test_merge_places_the_cell_at_its_location_plus_the_lef_origin``;
       ``test_a_route_beside_its_pins_is_found`` moves it back.
   * - P11
     - A pin of two rectangles (``LAW``'s 0.34 um drop under its 0.5 um via3 pad) got no access point in
       OpenROAD's detailed router (``DRT-0073``), so the route stopped.
     - moderate, fixed
     - ``LAW``'s drop is drawn at the pad's width, so its pin is one rectangle.
     - ``test_law_pin_and_its_via3_pad_make_one_rectangle``; ``make route`` in CI.
   * - P12
     - With the cell's bottom edge 0.2 um below a global routing cell boundary, each pin fell in a global cell that
       lies over the obstructed block. The global router found no way out of it but across the block and ended
       with congestion (and, with congestion allowed, sent the detailed router over the cell).
     - moderate, fixed
     - The cell is placed with its bottom edge 1 um below a boundary of the 6.9 um global routing cells, and the
       script fails when no boundary lies there.
     - ``test_plan_leaves_the_cell_bottom_just_under_a_global_routing_cell_boundary``; the check in
       ``route/route.tcl``.
   * - P13
     - OpenROAD refuses to connect a signal net to a pin of use ground or power (``DRT-0307``), and routes no
       special net.
     - moderate, fixed
     - ``VSS`` and ``DUMP`` are special nets with a scripted 0.5 um wire from their IO pin to their pin, which the
       merge reads from SPECIALNETS.
     - ``test_special_wires_run_from_their_io_pin_to_their_pin``; signoff's ``lvs`` of the routed wrappers.
   * - P14
     - With the pins 0.885 um tall a pin's label sat at its centre, 2.5 nm off the kit's 5 nm grid.
     - minor, fixed
     - The label is put on the grid below the centre.
     - ``test_layout_is_flat_and_on_grid``.

Found while proving the ladder model
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - M1
     - The ladder model took one drain law, measured with the source at 0 V, for every finger. The kit's models are
       not separable in source and drain (at the 1 uA gate a 2.52 um finger passes 0.106 of its saturated current
       at 5 mV with the source at 0 V and 0.139 with it at 50 mV), so the model missed the extracted cell's nominal
       staircases by 0.07 to 0.08 LSB at 100 nA and by up to 0.31 LSB at 1 uA.
     - serious, fixed
     - The drain law is tabulated at seven source voltages from 0 to 150 mV. The model now comes within 0.039 LSB
       at every nominal run of a signoff run and within 0.097 LSB at 10 nA and ff_hot, which no signoff row runs.
     - ``make proof`` in CI (exit 1 past 0.1 LSB); ``tests/test_proof.py`` on the kept logs of runs M1 and M2
       (``doc/proof.md``).
   * - M2
     - Against one more operating point in an ngspice run that has already loaded the kit, the model is about
       100 to 300 times faster a staircase, not 1000.
     - minor, open
     - The first benchmark's 1484 and 185 777 times did not count the model's own law run and do not hold (case
       Q8). Against ngspice with the kit's mismatch models the model is now 2458 times faster at 10 000 staircases,
       everything counted; against a deck that alters each finger's threshold without a new parse, 69 times, and
       never more than 146.
     - ``python -m jestile.study.model_speed`` (run M4 of ``doc/proof.md``).
   * - M3
     - At 10 nA and ff_hot an LSB is 0.32 nA, and the model leaves out the drains' junction leakage and the off
       switches' leakage; it comes within 0.003 LSB of the 0.1 LSB limit there.
     - minor, open
     - No signoff row runs that point, so CI does not meet it.
     - ``doc/proof.md``, Comparison.

The series trim and the calibration range
-----------------------------------------

The review of the signed-off ``dac5`` found that one series option bit cannot hold DNL over the full-scale range
(its D3), that the coarse calibration range was lopsided (D2), and that a trim searched after the calibration leaves
the calibration word stale (D5). Cases N2, N3 and N5 are those findings; N6 to N10 were met while mending them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - N2
     - The coarse nominal word was 26 of 31, so the search found no word for a reference 15 % high at ss_cold
       and 20 % high at tt (run V of ``doc/sizing.md``, at the old ratio of 0.5535).
     - serious, fixed
     - The coarse reference is re-centred on 50 nA at 100 nA full scale (nominal word 23). Every corner then finds
       a word from a reference 45 % low (the least tried) to 25 % high, for 0.12 bits of the worst corner (3.78
       against 3.90 bits); at 0.46 the range would reach 35 % for another 0.19 bits. Fine-trim accepts 30 % low to
       25 % high. The README's conditions give both ranges.
     - The stretch row ``cal_range`` in every signoff run; ``doc/sizing.md``, Calibration range (run V).
   * - N3
     - With one series option bit, DNL at tt was 0.03, 0.06, 0.56 and 1.67 LSB at 10, 100, 300 and 1000 nA with
       ``LAW`` low and 1.62, 1.59, 1.04 and 0.27 LSB with it high, so neither setting held 0.5 LSB from about 250 to
       600 nA, and silicon between the two laws failed in both.
     - serious, fixed
     - The output ladder carries the two-bit series trim word: two trim fingers of 1/3 and 2/3 of the option width
       on every series element, each with a switch pair. In the ladder model fed with the extracted W and L every
       full scale has a word within 0.5 LSB under both laws (0.272 LSB at most, the kit's law at 1 uA), and the
       benches' search keeps the model's best kit-law word at every full scale (run E of ``doc/sizing.md``). The
       staircase bench with its search measures 0.185 and 0.219 LSB at 300 nA and 1 uA at tt on the extracted cells
       of both variants (run C6 of the README).
     - The stretch row ``dnl_range``; ``python -m jestile.study.proof RUN --series-table``; the fault
       ``trim_switch_open`` fails ``lvs``; ``tests/test_placement.py`` holds the trim fingers and switch pairs.
   * - N5
     - Each trim step moves the full scale by about 1.7 %, half a coarse calibration step, so a trim chosen after
       the calibration would leave the word stale: at ss_cold about 38 % of samples would move by one word.
     - serious, fixed
     - The benches search the trim word first, at the variant's nominal calibration word, by the step from code
       15 to 16 against I(16)/16, then calibrate with it. Held at each trim word in turn at tt (one-off
       ``signoff sim ... --at trim=0,1,2,3`` runs on the working tree of the trim, at the coarse reference ratio of
       0.5535, not kept), for three full scales and the reference 25 % low, nominal and high, the search kept the
       word of least DNL at every point of both variants; one further run at ss_cold with the reference 25 % high
       kept the second-best word, 0.004 LSB worse. The pair-cut and
       series-cut faults still fail with the kept words.
     - ``tests/test_calibration_search.py`` (the trim search on a stand-in); signoff's faults check in CI.
   * - N6
     - The ``pins_blocked`` fault drew the ``LAW`` line back in met2, but with the trim ``LAW``'s pads no longer
       straddle a bit pin in the coarse cell, so the patch would short nothing.
     - moderate, fixed
     - The patch draws every gate net with several pads (``LAW`` and the trim word's four nets) in met2 at the pads'
       height, which crosses the bit pins' stubs.
     - Signoff's faults check: ``pins_blocked`` fails ``lvs`` of ``dac5``.
   * - N7
     - Four nets (``S1``, ``S0``, ``SB1``, ``SB0``) each have four gate pads along the driver row, where only
       ``LAW`` had been joined before.
     - moderate, fixed
     - Every gate net with several pads is joined by a met4 line of its own, 0.7 um above the one below it, with a
       0.38 um met3 stub from each pad's via2 up to its via3; the pin hangs from the first pad as one rectangle.
     - ``test_joined_gate_nets_run_in_met4_at_heights_of_their_own``; signoff's DRC and LVS.
   * - N8
     - A 6-bit ``dac5`` with the trim finds no place for its ``VCAS`` pin's drop.
     - minor, open
     - No configuration draws one; the gradient test that builds a 6-bit cell draws it without the trim.
     - ``tests/test_gradient.py``.
   * - N9
     - The trim fingers and switches draw mismatch values of their own, so the array's calibrated pairs of the same
       seed are other samples than in runs A20 and A50.
     - minor, answered
     - The digi-MOS rows are unchanged; the calibrated pairs are reported anew (run A20T of ``doc/array.md``).
     - ``make array`` in CI.
   * - N10
     - With the trim fingers on the output ladder, the ladder model misses the 10 nA staircase at ff_hot by
       0.005 LSB (0.1049 LSB, limit 0.1); without the trim fingers and switches in the netlist it comes within
       0.090 LSB, so their junction and off-switch leakage, which the model leaves out, adds about 0.014 LSB.
     - minor, open
     - No signoff row runs that point, so CI does not meet it (case M3).
     - ``doc/proof.md``, The trim run (run M6).
   * - N11
     - The reference ranges of case N2 were found on nominal devices; with mismatch some samples near either end
       find no calibration word.
     - minor, open
     - The README's conditions and the datasheets say so.
     - Nothing: no CI row runs mismatch samples at the ends.

Fourth review: the proof and the readers
----------------------------------------

The fourth review fed the project's own checks bad input on main at 6f43156. The signed-off figures held (a fresh
seed, 819206351, kept every sample of both variants monotonic and calibrated at tt, ss_cold and ff_hot). Each case
below up to Q7 was written as a test first, and each such test failed on the code before its mend.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - Q1
     - The proof's netlist reader took W and L only. A ladder finger with ``m=2`` or ``mult=2``, or changed to
       another model (an lvt nfet, a pfet), still held at 0.1 LSB, while a doubled W failed by 3.8 LSB.
     - serious, fixed
     - ``ladder.read_netlist`` counts nf times m (or mult) fingers of W/nf, as the parity check does, and refuses a
       finger on the ladder gate of any model but ``sky130_fd_pr__nfet_01v8``, a count that is not a whole number,
       both ``m`` and ``mult`` on a line and a repeated key. With ``m=2`` on the weight-16 finger the proof now
       fails by 3.07 LSB.
     - ``test_a_doubled_ladder_finger_fails_the_proof``, ``test_a_multiplier_adds_parallel_fingers``,
       ``test_a_finger_of_another_device_model_is_refused`` and the other reader cases of ``tests/test_proof.py``.
   * - Q2
     - ``--fault pair_cut_dnl`` held on a fault folder that was a plain copy of the clean run, because only the
       agreement of the measured and modelled moves was asked.
     - serious, fixed
     - The measured step from 3 to 4 must also fall by at least 1 LSB (the planted fault moves it by about
       -2.2 LSB), and a fault without a known planted move is refused.
     - ``test_the_planted_move_must_be_measured`` (falls of 0.99 and 1.01 LSB, none, a rise),
       ``test_command_fails_a_fault_run_that_copies_the_clean_run``.
   * - Q3
     - The proof read a nominal log with ``Error: simulation(s) aborted`` and held, took the process from the
       deck's first line when the deck included another corner's file, and ended in a traceback on a log whose
       outputs were all zero.
     - serious, fixed
     - The staircase is read through the strict reader of ``jestile.fom`` with its full-scale and below-zero
       limits, every voltage must be above ground and the word a calibration word, and the process comes from the
       included transistor parameters, which the first line and the other corner files must agree with. Each case is
       refused in one line.
     - ``test_a_log_that_the_strict_reader_refuses_is_refused``, ``test_the_corner_comes_from_the_included_files``,
       ``test_command_refuses_a_bad_log_in_one_line``.
   * - Q4
     - Every nominal run had ``LAW`` low, so a doubled option finger passed at 0.007 LSB and nothing measured held
       the fingers on which the series table rests.
     - serious, fixed
     - The proof first ran the tt deck of the signoff run again with ``LAW`` high and compared it as
       ``tt_law_high`` (0.0084 LSB coarse, 0.0085 LSB fine-trim, on the signoff runs of C5; an option finger doubled
       failed it by 0.52 LSB). With the series trim the model follows each nominal run's kept trim word, and the
       extra run holds every trim finger on (``tt_trim_3``, 0.037 LSB in run M6 of ``doc/proof.md``; a trim
       finger doubled fails it by 0.15 and 0.31 LSB). Only the output ladder at tt and 100 nA is held with every
       finger on.
     - ``test_a_doubled_option_finger_fails_with_law_high`` (the cell before the trim),
       ``test_a_doubled_trim_finger_fails_the_trim_run``,
       ``test_the_proof_makes_and_compares_its_own_trim_run``; ``make proof`` in CI.
   * - Q5
     - The crossings report counted ``monotonic = 2`` in one sample and ``0`` in another as 30 of 30, dropped the
       ``cal_range`` miss at ``cal_found = 7``, took error lines in the nominal and ``iref_pct`` logs, took sample
       1's log copied over samples 2 to 10 (the precision4 miss of 1.181 % disappeared), and printed a sigma from two
       samples.
     - serious, fixed
     - Flags must be exactly 0 or 1 and ``monotonic`` must agree with the printed staircase, every log is read
       strictly, each sample's seed must be the one its folder names, two samples that print the same staircase are
       refused, and ``--samples`` must be given and at least the locked rows' 30.
     - ``tests/test_crossings.py``, on logs of a real three-sample run at ``ss_hot`` (``tests/fixtures/crossings``).
   * - Q6
     - ``python -m jestile.fom --seeds-from-run`` refused fresh-seed runs at ss_cold and ff_hot, because it refused
       sample points that the locked rows do not name before it applied ``--corner`` and ``--at``.
     - moderate, fixed
     - With ``--seeds-from-run`` every corner and point of the run is read, ``--corner`` is applied first, and a
       point that the limits do not sample takes its count from ``--samples``.
     - ``test_real_fresh_run_at_every_corner`` and the other cases on ``tests/fixtures/fom_fresh_seeds_corners``
       (three samples at tt, ss_cold and ff_hot, seed 41207).
   * - Q7
     - ``jestile.fom`` took sample 1's ``run.log`` copied into 14 other folders, each keeping its own ``run.sp``
       (3.82 bits became 4.18), because the seed is checked in ``run.sp`` only.
     - serious, fixed
     - Two samples that print the same staircase to the last printed digit are refused, across corners and full
       scales too; the crossings report uses the same check. A copy with one digit edited is not caught.
     - ``test_copied_log_fails``, ``test_staircases_one_printed_digit_apart_are_read``,
       ``test_command_line_fails_on_a_copied_real_log``.
   * - Q8
     - The speed benchmark's ratios were not like for like: the ngspice figure counted starting ngspice and loading
       the kit, the model's left out its own law run (5.2 s, longer than a 4.4 s ngspice run of one point), and the
       1484 times of ``doc/proof.md`` came out at 940 in the review.
     - moderate, fixed in part
     - Both sides now do the same work, N Monte Carlo staircases of 32 codes, each as a process of its own with its
       set-up counted, at N = 1, 100, 1000 and (the model measured, ngspice extrapolated from its cost of a staircase
       more) 10 000. The model loads a committed law table (``jestile/data/law_tables.json``, written by
       ``python -m jestile.study.law_table``). Against ngspice with the kit's mismatch models it is 2458 times
       faster at 10 000 staircases, within 0.1 LSB; against a deck that alters each finger's threshold with no new
       parse it is 69 times faster, under the goal of 1000, which no count of staircases reaches there.
     - ``python -m jestile.study.model_speed`` (run M4, outside CI, exit 1 below 1000 times against the kit's
       mismatch); ``tests/test_model_speed.py``.
   * - Q9
     - ``jestile/symbol.py`` writes a view but sat in the package's top level.
     - minor, fixed
     - Moved to ``jestile/views/symbol.py`` beside ``lef.py``; the symbols and the testbench were written again and
       differ only in the command named in their first line.
     - ``tests/test_symbol.py``.

Found while building the hand-over views
----------------------------------------

The Verilog model and the datasheet of ``dac5`` were built from run D1 (README, Figures). These cases were met on
the way.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - H1
     - The staircase bench reads at most 8 calibration words, so no run of the specification gave the full scale at
       all 32 words that the model's gain table needs, and signoff runs only benches that a row reads.
     - moderate, fixed
     - A gain-law bench (``benches/gainlaw.sp``) reads the staircase at every trim word and the full scale at every
       calibration word under both ``LAW`` settings, and ``signoff/dac5.toml`` adds an own stretch row,
       ``gain_law``, on its ``cal_monotonic``, so that signoff runs it once a variant on the extracted netlist.
       The own row is kept apart from the specification's in the datasheet.
     - ``make check-verilog-run`` after each signoff (CI).
   * - H2
     - The first gain-law deck crashed ngspice (exit code -11, then ``corrupted size vs. prev_size``) at the start
       of its ``LAW`` loop, whose counter was a vector named ``law``, the name of a node of the deck and so of a
       vector in every operating point's plot.
     - moderate, fixed
     - The counter is named ``option``. No other dac5 bench or ``benches/dac5_search.ngs`` names a vector after a
       node of its deck, which was checked by reading their ``let`` lines against the decks' nodes.
     - The gain-law run of every signoff (CI).
   * - H3
     - The circuit description's gain law holds near the nominal word only: the coarse full scale at calibration
       word 0 is 26 % above 32/(c + 1) scaled from word 23 (the ladder then carries 3 uA), while fine-trim stays
       within 0.6 % (run D1).
     - minor, fixed
     - The model carries the measured full scale of every calibration word as a table and the law only in its
       header. The model tests hold the law at words 31 and 23 (coarse) and 31 and 16 (fine-trim) within 1 %.
     - ``tests/test_verilog.py``.
   * - H4
     - With ``LAW`` high the calibration ladder is not monotonic at tt: the full scale rises from word 15 to 16,
       from 137.66 to 140.61 nA (coarse) and from 96.78 to 98.05 nA (fine-trim) in run D1. With ``LAW`` low every
       step falls.
     - minor, open
     - ``LAW`` high is the calibration ladder's setting for the long-device law and is not signed off. Under the
       kit's law the search's bisection could settle on the wrong side of that step, and the neighbours that the
       search reads then catch a word at most two away only. The model carries the measured table, so a
       simulation with ``LAW`` high shows the step.
     - The datasheet's and the model's tables (run D1).
   * - H5
     - Signoff's ``spec/table.md`` names a row by its ``about`` text where it has one, and rounds every figure to
       five significant digits.
     - minor, worked around
     - The datasheet maps each label back to its row, refuses a label that two rows could give, and takes its
       margins from ``spec/values.csv``.
     - ``tests/test_datasheet.py``, ``test_real_table_and_values``.
   * - H6
     - ``jestile.fom`` names as a group's worst sample the one farthest from the mean at any code, not at the worst
       code: at fine-trim tt with 10 nA full scale it names seed 18, and the sample farthest from the mean at the
       worst code, 30, is seed 5.
     - minor, open
     - Both figures stand in the datasheet, each under its own definition (the precision table and the sigma rows).
     - ``tests/test_datasheet.py``, ``test_worst_sample_of_sigma_rows``.

Found while designing the sense amplifier
-----------------------------------------

The sense amplifier was designed on its schematic netlist (``doc/senseamp.md``, runs S1 and S2). These cases were
met on the way.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Result and fix
     - Covered by
   * - SA1
     - The untrimmed offset grew in proportion to the input capacitor (sigma 0.074, 0.165 and 0.370 nA at tt for
       sides of 3, 5 and 8 um, run V of ``doc/senseamp.md``) and not with the memory capacitor, so it was a
       voltage step, not charge injection:
       the steering switches pass the node at a gate-source voltage below their gate, and a different switch
       feeds each node in auto-zero and in compare.
     - moderate, fixed
     - The steering switches are 0.5 um long instead of 0.15 um, which took the sigma from 0.165 to 0.050 nA.
     - The ``untrimmed`` stretch row: 0.047 nA at tt on that design (run S1), 0.386 nA after the memory was made
       faster (SA4, run S2), which the trim takes out.
   * - SA2
     - With a fast latch (0.15 um cross-coupled devices, a 2 um tail) the decision within 0.04 nA of the offset
       depended on the simulator's step, and at ff_hot (run L) a 34 mV input was decided the wrong way in the second
       cycle
       of a timing run.
     - serious, fixed
     - The latch is slowed to about a nanosecond (0.5 um cross-coupled devices, a 0.5/1 um tail), the strobe
       carries a breakpoint every 0.5 ns for 10 ns, and the step is held to 200 ns elsewhere. At tt with the trim
       word at zero, the decisions at differences of -0.04 to 0.04 nA were the same with steps held to 50, 200
       and 400 ns, and the timing run decides both ways at every corner.
     - The ``decision`` row at three corners, runs S1 and S2.
   * - SA3
     - The offset search's check for an offset past its span compared the result with span x 255/256, which eight
       bisection steps never exceed, so an offset of 4.02 nA printed 3.98 nA and passed; a latch that had not
       resolved by the end of a cycle was read as a decision for ``INM``.
     - moderate, fixed
     - The search stops the run when either end of the bisection never moved, and a cycle whose Q and QB are not
       at opposite rails stops the run.
     - ``tests/test_senseamp_benches.py``, on a behavioural stand-in.
   * - SA4
     - Auto-zero did not erase the cycle before: at tt with the trim word at zero, a cycle after one at -2 nA had
       an offset of +0.63 nA at 50 nA and +0.77 nA at 10 nA, and after -8 nA +1.82 and +3.01 nA, against 0.008 nA
       from the auto-zero operating point. The NMOS gate switches barely conducted at a gate 0.7 V below VDD and
       the loads (0.42 / 20 um) ran near strong inversion, so the memory settled with a time constant near 1.6 us
       against 3.9 us of auto-zero. The offset bench starts every cycle from the operating point and did not see it.
     - serious, fixed
     - Low-threshold PMOS gate switches (0.84 / 0.35 um), loads of 0.42 / 10 um and memory capacitors of 5 um a
       side: after -2 or -8 nA the next offset lies within 0.04 nA of the fresh one at every corner, at 10 and
       50 nA. PMOS switches of the regular threshold failed at ss_cold, 1 / 4 um loads lost most of the
       integration gain. The trim reference went from 16 to 11 units to cover the larger untrimmed offset.
     - Runs T1 and T2 of ``doc/senseamp.md``; the rows of run S2. The offset bench does not yet bisect over
       consecutive cycles.
