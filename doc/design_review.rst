Design review findings
======================

The plan went through one design review round before any code was written, and nine faults came out of it. A second reading of the plan later added five cases, a review of the changes it brought three more, building the parts added more, and the reviews after the POCV and AOCV stages added five and twelve. This page keeps each of them with its failing case, its fix and the test or run that now covers it. Where the part is not built yet, the row in ``signoff/pending`` that holds it is named instead.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - ``set rndseed`` in ``.control`` comes after ngspice has drawn the mismatch, so one nand3_1 fall delay read 95.5 and then 101.6 ps from the same deck
     - high
     - ``.option seed = seed_base + index`` in the netlist, and a test that runs one sample deck twice and with seed + 1
     - the mc stage seeds every sample deck so and ends it by measuring its first point again, failing the sample unless both agree exactly; ``tests/test_montecarlo.py::test_one_sample_is_repeatable`` runs one sample deck twice (identical) and with seed + 1 (different), and ``tests/test_sections.py`` does the same on the composition deck
   * - 2
     - the fit stopped at −40 °C while the reference cold ambient is −55 °C, so the cold loop was refused at its first step and the θj × 1000 fault could never turn a pass into a fail
     - high
     - the vth, sweep and power grids reach −60 °C, results below −40 °C are flagged rather than refused, and an ambient outside the range is refused before the loop
     - the vth, sweep and power grids reach −60 °C and flag results below −40 °C (``reports/vth.md``, ``reports/alpha_power.md``); ``tests/test_alpha_power.py`` refuses points past −60 and 160 °C and flags −55 °C; ``tests/test_thermal.py`` refuses an ambient outside the range before the loop and runs the −55 °C cold case with its flag; ``tests/test_reference_mission.py`` solves the clean reference mission, and the ``theta_j_x1000`` fault in ``signoff/ci.toml`` turns it into ``ThermalRunaway``
   * - 3
     - with derates of 1.0 the STA arrival lands within 8% of μ + 3σ, inside the 10% path bound, and swapped early and late tables pass from depth 2 or 3 on
     - high
     - at every depth the margin the derate adds must lie inside the 99% chi-square interval of μN ± 3σN − dN, with both faults planted
     - the aocv stage holds the margin the derates add to the chain's own margin at every depth, edge, mixed chain and mission corner, now with the two-sample bound of row 21, with the 10% arrival bound now taken with the analysis's baseline out (row 23) (``reports/aocv.md``); ``tests/test_aocvtables.py`` puts ratios just inside and just past both ends of the bound and fails derates of 1.0 and swapped tables on both sides, and ``tests/test_aocv.py`` covers the stage; the faults ``aocv_unity`` and ``aocv_early_late_swapped`` in ``signoff/ci.toml`` must make ``python3 -m abvar.cli aocv`` fail with "misses the AOCV playback"; CI checks one mixed chain of buf_1 and nand3_1 at 8 samples a side, where the bound ran from 0.148 to 6.75 in the run of ``reports/aocv.md``, so it catches derates of 1.0 and swapped tables but not a margin off by a factor of a few, which the self-playback of row 29 catches, and ``abvar:chains:ci_sample`` holds the count
   * - 4
     - switching energy taken from the internal energy leaves out the load's C·Vdd², about 18 times low for nand3_1, and nldm needed Tj while the loop needed nldm
     - high
     - the power stage measures total supply energy per toggle, load and wire included, and the loop reads only the fit and power stages
     - the power stage's energy per toggle holds half the load's and wire's C·Vdd² (``tests/test_power.py``, and ``tests/test_electrothermal_hand.py`` against a deck of our own), and the thermal stage reads only ``build/alpha_power.json`` and ``build/power.json``, before the nldm stage builds the mission corners
   * - 5
     - a signed pmos Vth gives k ≈ −0.77 mV/K, which is exactly the planted sign flip, and a test built on the same signed values passed
     - high
     - Vth is \|Vgs\| at a constant current for both devices and k must be positive for each
     - ``tests/test_vth.py::test_k_matches_hand_value`` against two direct ngspice runs at 25 and 125 °C, and the ``k_sign_flipped`` fault in ``signoff/ci.toml``
   * - 6
     - CI chain tables exist for two cells, so a random 16-stage mixed chain of seven cells almost never avoids the other five
     - high
     - CI mixed chains are drawn from the sample cells with a fixed seed, a chain with a left-out cell is listed under that cell's row, and buf_2 joins as a second buffer
     - CI's mixed chain is drawn from buf_1 and nand3_1 with a fixed seed (``MIXED_DRAW`` in ``abvar/aocv.py``) and holds both cells, so every stage has a derate (``abvar/chains.py``, ``abvar/aocv.py``, ``tests/test_aocv.py``); the full run's mixed chains of every cell and the listing of a chain under a left-out cell's row are not built (``abvar:chains:ci_sample``), and buf_2 still waits in ``abvar:cells:sg13g2_buf_2``
   * - 7
     - at a 10 ps step the delay moved 1.4%, and at a step that holds 0.5% CI came to 53 to 80 minutes on two cores
     - high
     - CI rebuilds a fixed sample of four cells, and the first issue measures the step against a 1 ps reference
     - the timestep study and the measured CI times in ``reports/budget.md``
   * - 8
     - the full run is about 300,000 transients, about 100 minutes on eight cores
     - medium
     - the figure is measured and the levers are several edges a transient, stop times set by the last edge, folded checkpoints and the smallest global sample count
     - the full run is not built yet: ``abvar:cells:*`` rows; the per-transient cost is in ``reports/budget.md``
   * - 9
     - the local part is about 3% of the combined variance, so a generated section that silently dropped the mismatch files passed a check on σ² sums
     - medium
     - two identical devices in one combined deck, with the spread of their difference and of their mean each held to its card inside a 99% interval for a ratio of variances
     - ``abvar mc`` runs the composition check before the study and stops when it fails (``doc/kit_notes.rst`` gives the figures on the CI seeds); ``tests/test_sections.py`` requires the generated section to pass and two broken copies, one without its mismatch half and one without its stat half, to fail

Second reading
--------------

These cases came from reading the plan and the specification, with no simulation behind them. Each one holds for the plan as written. Where the part is built, the last column names what covers the case. Where it is not, the row of ``signoff/pending`` that carries the rule is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - case
     - rule for the part
     - covered by
   * - R1
     - coverage compares the global-and-local μ + 3σ only with the kit's slow and fast tables, and the AOCV derates hold local mismatch only, so a path timed at mission_slow_hot with AOCV can be signed off about 9% short when Tj hot is below 125 °C
     - run the coverage comparison against the tables of the mission corners as well, and multiply the global derate that each corner needs into its AOCV derates
     - the comparison is built: ``reports/coverage.md`` compares μ ± 3σ with the tables of all four mission corners and writes each corner's global derate to ``build/coverage.json``, and ``tests/test_coverage_hand.py`` recomputes two late ratios and one early ratio by hand, which the ``coverage_sense_swapped`` fault in ``signoff/ci.toml`` breaks; the aocv stage multiplies each corner's global derate into its written AOCV derates (row 15)
   * - R2
     - each instance gets its own cell's 3σi/√N, so a mixed path gets 3Σσi/√N while the true margin is 3√(Σσi²); eight nand3_1 (1.0 ps) and eight inv_8 (0.1 ps) give 6.6 ps against 8.5 ps
     - derive the tables from a separate set of mixed chains too, take the largest margin needed at each depth, and keep the playback chains unseen
     - the training chains gave way to s(N), the worst composition from the cells' single-stage σ (row 16); ``tests/test_aocvtables.py`` holds s(N) to hand figures (1.7210 at depth 16 for single-stage σ of 1.0 and 0.1, with either cell named first) and against every stage list of three cells, and the aocv stage scales every depth's margin by it and plays the tables back on a mixed chain drawn with seeds of its own (``reports/aocv.md``); with buf_1 and nand3_1 of close σ, s(N) stayed at or below 1.015 in the run of ``reports/aocv.md``, so CI does not exercise a strongly mixed path such as the case's, and ``abvar:chains:ci_sample`` holds the full run's eight cells
   * - R3
     - the cold case solves Tj with full activity, so a die drawing 0.75 W at 40 K/W sits at −25 °C while it starts cold at −55 °C, where the logic is faster than the early corner
     - solve the cold case with zero switching activity (leakage only), so that the cold corners, mission_slow_cold and mission_fast_cold, and their coverage checks use the coldest operating junction
     - built: ``tests/test_thermal.py`` holds the cold Tj to Tamb + θj·Vdd·ΣN·I with the profile's activity and other power ignored, and both cold cases of the reference mission sit at −55.0 °C (``reports/thermal.md``)
   * - R4
     - die power counts only the characterised cells, so 0.8 W of flip-flops, clock tree, memories and pads is missing and Tj hot is about 32 K low, and CI and the full run give different Tj for one profile
     - a required ``other_power`` key in watts enters P, a counted cell with no power data fails, and CI measures power for every counted cell
     - built: ``tests/test_mission.py`` refuses a profile without ``other_power``, ``tests/test_thermal.py`` refuses a counted cell without power data, and CI's power stage measures all eight cells
   * - R5
     - chains run only at the late corner with ss mismatch (mission_hot, the corner now called mission_slow_hot), so hold at the early corner (mission_cold, now mission_fast_cold) has no AOCV table and no playback
     - run the chains and the mixed-chain playback at all four mission corners, with mos_ss_mismatch at the slow ones and mos_ff_mismatch at the fast ones, and write one AOCV file per mission corner with the corner named in it
     - ``abvar chains`` runs every chain at the four mission corners on mos_ss_mismatch at the slow ones and mos_ff_mismatch at the fast ones, and ``abvar aocv`` plays them back at each and writes ``build/aocv/abvar_sg13g2_CORNER.aocv`` with the corner named in its header and in every ``object_spec`` (``reports/aocv.md``, ``tests/test_aocv.py``, ``tests/test_chaindecks.py``); ``tests/test_aocvtables.py`` reads written files back and refuses garbled ones; in the run of ``reports/aocv.md`` only mission_slow_hot passed every check and got its file, and a corner that misses must stand in ``signoff/pending`` as ``abvar:aocv:CORNER``

Review of the second round's changes
------------------------------------

A reader of the changed plan worked these cases through it. The last column names what now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - case
     - rule for the part
     - covered by
   * - 15
     - with a global derate G of 1.115, nand3_1's written late(16) is 1.137 against a local chain margin of 0.020·d, so the margin check fails for any G above 1.003 and the arrival lands 11.5% above μN + 3σN, and aocv ran before coverage
     - play the tables before G back against the local chains, and the written tables, G included, against the same chains under the global-and-local section, where they must bound μN ± 3σN at every depth with the excess reported; coverage runs before aocv
     - the aocv stage reads each corner's G from ``build/coverage.json`` and stops without it, plays the tables before G back on the mismatch chains and the written ones on the same chains under the generated global-and-local section (``reports/aocv.md``, ``tests/test_aocv.py``); ``tests/test_aocvtables.py`` holds a derate with G and s(N) to a hand figure, refuses a late G below 1 and an early G above 1, and puts the global check just past its target on both sides; ``abvar run`` and ``tests/ci.sh`` run coverage before chains and aocv; in the run of ``reports/aocv.md`` the global check missed at mission_slow_cold by up to 3.8% (depth 4), because coverage took that corner's G of 1.1376 from inv_8, CI's Monte Carlo cell there, while CI chains buf_1 and nand3_1, so CI's G rests on one cell a case (``abvar:montecarlo``) and the corner must stand as ``abvar:aocv:mission_slow_cold``
   * - 16
     - a scale from training chains is noisy and can be optimistic: a training chain of 2 nand3_1 and 6 inv_8 at depth 8 gives 1.56, a playback chain of 6 and 2 then gets 1.39 times its margin, past the 99% edge of 1.34 at 50 samples, and about 69% of fixed CI seeds failed
     - s(N) is the worst composition that the cells' single-stage σ allow, and the top of the playback bound is widened by each chain's s(N)/r
     - ``abvar/aocvtables.py`` enumerates every composition and the aocv stage takes each cell's single-stage σ from the depth-1 delays of its chain and writes s(N) into each file's header; ``tests/test_aocvtables.py`` holds s(N) to hand figures with either cell first, picks the worse of two close compositions, checks three cells against every stage list, and widens only the top of the bound; with two CI cells of close σ, s(N) stayed at or below 1.015 in the run of ``reports/aocv.md``, and the full run's eight-cell s(N) waits in ``abvar:chains:ci_sample``
   * - 17
     - the Monte Carlo row of the budget was costed at 0.3 s a transient where 0.45 s was measured, which puts CI at 76 to 88 minutes, and power for eight cells needed eight netlists where CI extracted four
     - recost every row at the measured transient and deck start, give CI's Monte Carlo a fixed subset with a budget for each part, and extract all eight cells in CI
     - CI extracts all eight cells and its Monte Carlo takes one cell a corner; ``reports/budget.md`` keeps each part's measured time on two cores (Parts over their budget, CI on two cores), and the parts over their budget stand in ``abvar:budget:*``

Found while building
--------------------

These cases came out of runs made while a part was built. Each changed the part, and the last column names what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - case
     - rule for the part
     - covered by
   * - B1
     - abvar architecture (POCV sigma tables) has OpenSTA 3.1.0 in ``normal`` mode add each stage's 3σ to the arrival, but on the three-stage path inv_8, nand3_1, inv_8 of ``tests/cases/pocv_three_stage.lib`` it reported 1.614315 ns, which is Σμ + 3·√(Σσ²) (1.614314 ns), where the linear sum gives 1.668502 ns
     - record the measured rule, take each stage's mean and sigma from ``report_dcalc`` because the Delay column of ``report_checks`` is only the step in the arrival, and keep path variation with the AOCV derates, which carry the global derate
     - ``tests/test_opensta.py`` holds the root sum of squares against the installed OpenSTA and shows the linear sum would miss; ``abvar pocv-check`` gives both sums for each mission library in ``reports/pocv.md``
   * - B2
     - on the 4 by 4 log-spaced sigma grid, bilinear σ lay up to 7.8 times its bound off the direct σ on a lattice twice as dense (``abvar pocv-grid``, 10 seeds), and on the 5 by 6 grid that cleared the lattice, the checkpoint in the last interval still missed by up to 2.05 times in four of eight timing groups (50 seeds)
     - the grid gains the middles of the intervals that miss, in two passes, to 6 by 7, and the checkpoints move with the grid's last interval
     - the pocv stage's checkpoint check on every timing group, which fails CI unless a miss stands in ``signoff/pending``; ``tests/test_pocv_hand.py`` recomputes one checkpoint by hand
   * - B3
     - at a 2.5 ns ramp into 1 fF, one nand3_1 mismatch sample at mission_cold (the corner now called mission_fast_cold) rose 4.5 ps before its input crossed 50%, and the nldm stage's rule that a delay is positive failed the whole local study
     - the local study keeps delays at or below zero, and still refuses a transition that is not positive and any value that is not a number; the nldm stage keeps a delay at or below zero only where it lies after the input ramp starts, since nominal nand3_1 at mission_fast_hot rises up to 62.9 ps early at the slowest ramp into 1 fF
     - ``tests/test_pocv.py`` reads a study with a negative delay and refuses a negative transition and a NaN delay; ``tests/test_characterise.py`` puts nldm delays just after, just before and exactly on the start of the input ramp

Review after the POCV stage
---------------------------

A probe ran the kit's ss and ff models on inv_8 and nand3_1 at both ends of the mission's temperature span, and a clean clone ran CI on two cores with an empty HOME. These cases came out of both.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - case
     - rule for the part
     - covered by
   * - 18
     - at ss and 1.08 V inv_8 falls 7.7% slower at −55 °C than at 125 °C, and at ff and 1.32 V it is 6% faster at 116 °C than at −55 °C, so mission_hot (now mission_slow_hot) misses the slowest case and mission_cold (now mission_fast_cold) the fastest of the arcs that do not invert
     - four thermal cases and four mission corners, late checks at both slow ones and early checks at both fast ones
     - ``abvar coverage`` opens ``reports/coverage.md`` with the inversion read from the four mission libraries' nominal tables: at Vdd min the cold start is the late case of 6 of the 14 arc edges at every point and the hot die of none, and at Vdd max the hot die is the early case of 7 at some points; ``tests/test_inversion_second.py`` holds the mission_slow_cold and mission_slow_hot cell_fall tables of inv_8 within 1% of a plain ngspice deck of its own at each slow case's Tj, and the ``slow_temperatures_swapped`` fault in ``signoff/ci.toml`` fails it; ``tests/test_coverage_hand.py`` recomputes the cold late ratio (inv_8 falling at slow_cold against slow_1p08V_125C) by hand; ``signoff/ci.toml`` holds the four mission corners, and ``tests/test_ci_config.py`` holds them to ``build/thermal.json``; ``.ci/run`` on a clean clone of ad3fe4f signed all seven corners off with five planted faults caught (``reports/budget.md``), as ``signoff run signoff/ci.toml`` on the project's own build did (``reports/signoff.md``)
   * - 19
     - the reference profile at θj = 95 K/W stopped with ``ThermalRunaway`` at a loop gain of 0.03, because Tj left the fitted range, and a check on the size of the gain would call a die whose gain is −6.5 a runaway
     - the gain keeps its sign and is checked before the range at every step, ``ThermalRunaway`` needs G ≥ +1, G ≤ −1 takes the damped step Tj + r/(1 − G), and leaving the range at a gain below +1 is its own error, ``OutOfFittedRange``, stating the implied Tj and the gain
     - ``tests/test_reference_mission.py`` runs the 95 K/W profile (``tests/cases/mission_theta_j_95.toml``) into ``OutOfFittedRange`` at a gain below 0.1 and the leakage-dominated profile (``tests/cases/mission_leaky.toml``) into ``ThermalRunaway`` inside the range at step 3; ``tests/test_thermal.py`` holds gains of 0.999 and 1.001 on either side of runaway, −1 and −0.999 on either side of the damped step, and a model with a gain near −16 that settles only through the damped step; the ``theta_j_x1000`` fault still stops at a gain of +6.4
   * - 20
     - OpenSTA adds the stage sigmas of a path as if they were independent and looks each stage up at its mean slew, so σ of a chain can fall 20 to 30% below the chain's own Monte Carlo on correct tables
     - predict σN from our tables with each stage's slope to input slew, hold that to the chain Monte Carlo, and report σN over OpenSTA's σ as a finding
     - the aocv stage predicts σN with the slew coupling from each mission library that carries sigma tables for a chain cell, holds it to the chain Monte Carlo with the two-sample bound and reports σN/σ_path at every depth (``reports/aocv.md``); ``tests/test_aocvtables.py`` holds the prediction to hand sums of two and three stages and without slopes, and ``tests/test_chainsta.py`` holds OpenSTA's POCV margins to 3·√(Σσ²) and fails a chain cell without sigma tables by name; in the run of ``reports/aocv.md`` the check passed on nand3_1 at mission_slow_hot and mission_fast_cold, and from depth 8 on σN was 1.10 to 1.72 times σ_path; CI checks only nand3_1 at those two corners, at 8 chain samples against the local study's 30, so the bound is wide, and ``abvar:chains:ci_sample`` holds the difference
   * - 21
     - a fresh draw of 200 seeds put 17 of 165 written sigma figures outside 10% or 1 ps, mostly in separate early and late tables, because the 10% rule split tables on the 14% scatter of a 50-sample semi-deviation
     - split a table only where early and late differ by more than their sampling allows, at 1% for each table over its grid points and states (the asymmetry test of ``doc/method.rst``), else write one ``early_and_late`` table of σ; a two-sample bound wherever two noisy σ are compared
     - ``tests/test_pocv.py`` holds the test's statistic to a hand calculation and its spread near 1 on 4000 normal and 4000 Laplace sets, and puts sets just inside and just past the threshold with either side larger; on the CI seeds every table at the four mission corners is now ``early_and_late``, and the pocv stage's checkpoint gate and the second simulation at every corner pass (``reports/pocv.md``); the review's score stands in ``abvar:pocv`` until the full run's tables are scored again, and the two-sample bound serves the AOCV margin check and the POCV chain check at 1% split over every such comparison of the run (``abvar/aocvtables.py``, ``abvar/aocv.py``); ``tests/test_aocvtables.py`` holds the bound at 50 a side, shows it narrowing with more samples, puts ratios just inside and just past each end, and refuses garbled counts and levels
   * - 22
     - the pulse-train lever of the local study was priced before the start-up of a ``tran`` had been measured, and chains were priced like single-cell transients
     - measure the start-up, build the lever, hold it to today's deck on the same seeds (σ within 20% of the sigma check's bound) and take it only where it holds and pays; a pulse inside a train needs the whole first train repeated
     - ``abvar levers --study local --lever trains`` and ``reports/budget.md`` (pulse trains): the trains held σ for inv_8 within 19.5% of the bound but moved nand3_1 C's falling transition by 1.6 times it, and saved 0.03 s a transient on inv_8 while costing more on nand3_1 (a transient's start-up is 7 to 15 ms, 2.5 to 4.3% of a deck, ``doc/method.rst``), so the local study keeps a transient a point and ``abvar:budget:local_mc`` keeps its figure; ``tests/test_pulse_trains.py`` covers the train decks and their repeat; the chain deck runs both input edges in one transient and repeats its first point on a short transient (``abvar/decks/chain.sp``, ``tests/test_chaindecks.py``), ``abvar levers --study chains`` times each cell's chain deck and its start-up alone and holds σN at the chain decks' step to the nldm setting on the same seeds, and CI's chain sample is sized to the measured decks, buf_1 and nand3_1 at 8 samples, because an inv_8 chain deck took 15.3 s against 5.8 s for nand3_1 and 4.7 s for buf_1 (``abvar levers --study chains``, ``reports/budget.md``, Chain decks); the run of ``reports/aocv.md`` took 140 decks and 655.6 s of ngspice with four ngspice runs at a time; the full run's chains are not built (``abvar:chains:ci_sample``)

Review after the AOCV stage
---------------------------

Probes on the committed libraries and one reader of the changed plan found these. Each changed the part, and the last column names what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - case
     - rule for the part
     - covered by
   * - 23
     - at mission_fast_cold the early derated arrival of mixed1 lay 12.6% under μN − 3σN at depth 4, so no file was written, although OpenSTA's plain min analysis already lay 12.3% under the nominal chain (8.4% without the range lines), because it loads each nand3_1 pin with 2.0 fF where the switching pin draws 3.4 fF
     - check the derates apart from the baseline (derated over plain of one analysis, times dN, within 10%), keep the arrival check at every depth with its misses in ``signoff/pending`` by corner, report the plain arrival against dN, and state what the nominal pin capacitance and its range are
     - the aocv stage's baseline-removed check at every depth and edge of each mixed chain (``reports/aocv.md``); ``tests/test_aocv.py::test_baseline_removed_by_hand`` recomputes one figure from the build, ``test_arrival_miss_does_not_withhold_the_file`` and ``test_arrival_rows`` hold the rule and its ``abvar:aocv_arrival:CORNER`` rows; ``doc/method.rst`` (Energy, capacitance and leakage) says what the nominal ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` and their ranges are (row 32); in the run of ``reports/aocv.md`` every corner got its file, the arrival check passed at every depth (−8.4 to +6.8%), and with the baseline taken out every corner lay within −3.9 to +5.7%
   * - 24
     - at mission_slow_cold G = 1.1376 came from inv_8, CI's only Monte Carlo cell there, and left the buf_1 and nand3_1 chain 3.8% short of μN + 3σN at depth 4
     - a written file's G is the worst over every cell with a table in it, and a cell without a global-and-local study at that case gets no table there and stands in ``signoff/pending``
     - ``abvar coverage`` writes each cell's own derate at every mission corner (``global_derates_by_cell``, ``tests/test_coverage.py::test_cell_derates_each_cell_apart`` in both orders), the aocv stage takes G over the table cells and leaves out a cell without one under ``abvar:aocv_cells:CORNER`` (``tests/test_aocv.py::test_derates_by_cell_read``, ``test_garbled_derates_by_cell_fail``), and CI's global-and-local study runs both chain cells at every case (``tests/test_montecarlo.py::test_ci_plan_holds_every_chain_cell_at_every_case``); in the run of ``reports/aocv.md`` mission_slow_cold took G = 1.2829 from nand3_1 (buf_1 1.0536, inv_8 1.1893), its global check passed at every depth and it got its file
   * - 25
     - the playback refused depths between the table's entries, so the linear interpolation that every reader of an AOCV file applies (depths 5, 7, 10 and 14) was never checked
     - play back every depth from 1 to 16, interpolating linearly in depth, with a test off the table's depths, in its last interval and past 16
     - the chain decks measure every stage output and the aocv stage plays back all 16 depths through ``aocvtables.at_depth`` (``reports/aocv.md``); ``tests/test_aocvtables.py::test_value_at_depth`` holds the interpolation off the table's depths, in its last interval and past depth 16 on a table whose entries all differ, and refuses garbled tables; ``tests/test_aocv.py::test_playback_interpolates_between_table_depths`` holds the factors the playback applies
   * - 26
     - the local study drew seeds 1000 to 1029 in the same instance order at every corner, and in a fresh draw the project-seed over fresh-seed ratio of 36 nand3_1 figures correlated at 0.93 between mission_slow_hot and mission_fast_cold
     - a seed range for each study and each case or mission corner, and a test that no two ranges meet except where a check needs common draws
     - the sample plan in ``abvar/sampleplan.py`` (``doc/method.rst``, Sample plan); ``tests/test_sampleplan.py::test_no_two_ranges_meet`` over both runs, every study and case at the largest count, ``test_the_cases_take_different_seeds`` and ``test_reserved_seeds_stay_unused``; ``tests/test_cli.py`` holds each stage to its range; the run of ``reports/pocv.md`` and ``reports/coverage.md`` is the first on these seeds
   * - 27
     - the rule of row 24 puts both chain cells through the global-and-local study at every case, which at three points and 50 samples was costed at about 280 s of CI
     - cost the CI subset before it is chosen and give the reason in ``reports/budget.md``
     - ``reports/budget.md`` (Global-and-local study of the chain cells) gives the deck costs and the choice, nand3_1 on the three CI points and buf_1 on the one point nearest a chain stage; the clean clone of 4785756 ran CI in 48 min 59 s on two cores, the global-and-local study taking 475 s of it (388 s before)
   * - 28
     - the plan ran the path check at five corners and did not say which analysis, while the min analysis on a chain of switching nand3_1 pins lies 12.3% under ngspice
     - both analyses at all seven corners, each held to 10%
     - ``abvar paths`` times the longest sensitised path ending on each edge in both analyses at all seven corners and fails when an arrival lies more than 10% off ngspice (``doc/method.rst``, Timed paths); in CI on the clean clone of e6a551a (``reports/paths.md``) every adder arrival lay within −5.27 to −0.67%; ``tests/test_paths.py::test_check_fails_an_arrival_just_past_ten_percent`` holds the gate just past 10% of either sign in both analyses
   * - 29
     - at 8 chain samples a side the margin check's bound runs from 0.16 to 6.3, so tables with 1.5σ in place of 3σ pass
     - play the single-cell tables back on their own chain samples, baseline taken out, within 1% at every depth
     - the aocv stage's self-playback at every depth, edge, cell and corner (``reports/aocv.md``); the ``aocv_half_sigma``, ``aocv_wrong_edge``, ``aocv_early_late_swapped`` and ``aocv_unity`` faults in ``signoff/ci.toml`` each fail ``abvar aocv``; ``tests/test_aocv.py::test_self_playback_design_by_hand`` recomputes the design value; CI's chain count below the specification's 50 stands in ``abvar:chains:ci_sample``
   * - 30
     - the global check compared G with an independent 8-sample draw, which with a global σ/μ near 15% fails a correct G about a quarter of the time at each slow corner
     - the global chains run on the global-and-local study's own seeds of their case
     - the sample plan gives the global chains no range of their own (``tests/test_sampleplan.py::test_global_chains_reuse_the_global_local_seeds_of_their_case``), and the chains stage refuses a global-and-local result on other seeds (``tests/test_chain_seeds.py::test_global_chains_refuse_a_study_on_other_seeds``)
   * - 31
     - the full run was costed at a third of its size, and the reference profile fixed one seed base and 200 samples for every study
     - the sample counts and seed bases of CI and the full run form a sample plan in the package, which a profile may override for the full run, and the full run runs in resumable parts
     - ``abvar/sampleplan.py`` (``tests/test_sampleplan.py::test_counts_of_ci_and_the_full_run``, ``test_override_from_a_profile``); the profile refuses the old CI keys and a misspelt key by name (``tests/test_mission.py::test_old_ci_key_refused``, ``test_misspelt_key``); the full run's parts and counts are not built: ``abvar:cells:*`` and ``abvar:montecarlo`` in ``signoff/pending``
   * - 32
     - a 16-stage nand3_1 chain ran 16% early in the min analysis, ranges reaching a state whose output cannot switch
     - pin capacitance in the arcs' states, to the output's 50% crossing
     - the chain rows of ``abvar paths`` (``reports/paths.md``)
   * - 33
     - G was μ ± 3σ of 50 samples, and the σ it stood for lay 26% under a 300-sample draw's at mission_slow_hot
     - G takes the 95% tolerance bound μ ± kσ
     - ``abvar derate-check``, outside CI (``reports/derate_check.md``)
   * - 34
     - the 95% tolerance bound on 50 samples made G stand for a σ 31% over a 300-sample draw's at mission_slow_cold
     - G is taken over every arc at its point, on 200 samples at 80% confidence
     - ``abvar derate-check`` (``reports/derate_check.md``)
