Method
======

abvar characterises sg13g2_stdcell cells on the netlists that ``signoff extract`` writes from the kit's layouts with ``parasitics = "c"``. That is the netlist sign-off simulates again, so our tables and sign-off's reruns see the same capacitances. Models come from ``cornerMOSlv.lib`` through the kit's ``.spiceinit``, which the runner copies beside every deck, with ``PDK=ihp-sg13g2`` set.

Runner
------

Each deck is a Jinja2 template in ``abvar/decks/``. A job renders one deck into its own folder under ``build/runs/STAGE/CELL/CORNER/JOB/``, runs ``ngspice -b`` with ``set num_threads=1`` and reads every result from a ``name = value`` line. Any ngspice error line, a failed or missing measure, a repeated one or a value that is not a finite number fails the job and names its folder. A stage with a failed job fails, and no value is ever filled in. Jobs run over a process pool with one worker a core, and results are keyed by job, so the worker count does not change them.

Transient settings
------------------

Every transient uses a 9.97 ps maximum step with ``trtol=0.02``, ``reltol=1e-4`` and Gear integration. ``reports/budget.md`` gives the study that chose them: against a 1 ps reference at the index grid's four corners, every arc of the four sample cells at the three kit corners stayed within 0.5% in delay and slew.

Two ngspice 45 traps shaped the decks. A round maximum step (10 ps, 20 ps) stopped runs with "timestep too small" wherever a breakpoint or the stop time fell on a whole number of steps, so the steps are slightly off round. Every breakpoint of an input ramp lies on a whole picosecond for the same reason, which the index slews are chosen to allow.

Arcs
----

The sensitising side states of each input come from the cell's function: a side state sensitises a pin when flipping the pin flips the output. One transient per table point drives the pin up and then down with a straight ramp of slew/0.6 from rail to rail, so the index is the 20 to 80% transition. Delay is taken at 50% of Vdd and transition between 20 and 80%, with ``slew_derate_from_library`` 1.0. Each window lasts until the output has settled, and a window whose output is more than 1% of Vdd from its rail at its end fails the job. One deck holds one arc, side state and slew, and sweeps the loads with ``alter``.

Each window must outlast the output's settling, and every picosecond past that costs steps at the maximum step. At the kit corners a window is 0.15 ns, 1.5 ramps, 12 ns at the cell's largest load (in proportion below it) and 0.3 ns, with the last two terms 1.8 times as long at a corner that is ss, below 1.15 V or above 100 °C. At the mission corners that rule gave windows 1.5 to 2.3 times what the corners' own tables need, so a mission corner takes its windows from the tables of the kit corner with the same models and Vdd. The two slow mission corners use slow_1p08V_125C and the two fast ones fast_1p32V_m40C. The window at a point is the ramp, then 1.75 times the slower edge's delay plus three of its output transitions, read from the reference arc's tables at that slew and load and rounded up to 10 ps. The tables share one grid a cell, and a reference on another grid is interpolated bilinearly. The stage therefore runs the kit corners before the mission corners. ``abvar nldm --corners mission_slow_cold`` alone reads its reference from ``build/nldm/slow_1p08V_125C/`` and stops, naming the missing file, when it is not there. A mission corner whose Vdd differs from its reference's is refused. The pin capacitance and leakage decks keep the kit corners' rule.

The margin of 1.75 covers the temperature between a mission corner and its reference, which is largest at mission_slow_cold (−55 °C against 125 °C) and mission_fast_hot (127.7 °C against −40 °C). After each mission corner the stage prints the largest share of a window that the corner's own tables need (the ramp, then the slower edge's delay plus three transitions). In ``abvar -j 2 nldm --sample ci`` at the four mission corners, run on a copy of a CI build of 8d74070, the worst point was buf_1 at mission_slow_cold with a 2.5074 ns slew into 1 fF, whose own delay and three transitions are 1.35 times its reference's. They took 76.9% of the window after the ramp (94.5% of the whole window), so every point keeps at least 1.3 times its own delay and three transitions, more than the 1.25 with which the local study's windows settle. No output ended further than 0.067% of Vdd from its rail. Against the old rule the four mission corners ran 15.5 to 16% faster, delays of 1 ps or more moved by at most 0.18%, transitions by at most 0.33% and one 0.46 ps delay by 0.02 ps, and pin capacitance and leakage did not change. Internal energy moved by up to 1.1 fJ, which the next section explains. The runs are given in Transient settings and CI budget, under Parts over their budget.

Where a pin has several sensitising side states, the Liberty holds one ``when`` arc for each with its ``sdf_cond``, and the arc without ``when`` holds the point-by-point slowest of them.

The index grid starts from the kit's ranges. Slews run from 0.0186 to 2.5074 ns and loads from 1 fF to the kit's ``max_capacitance`` of the cell. ``abvar grid`` simulates the midpoint of every interval and compares it with bilinear interpolation of the tables. With the kit's seven slews the first slew interval was up to 11.5% (2.9 ps) off at its midpoint, and the kit's first load interval was off by more than 10% as well (that run still used looser transient settings than the final ones). So we added the slews 0.0378, 0.0576 and 1.8852 ns and loads at 0.4, 1, 2.5 and 4.5% of the largest load. A load that would land within 2 fF is left out. That gives 10 slews by 10 loads (11 for inv_8), and every midpoint then lay within 3.5% or 2 ps of interpolation (``reports/budget.md``).

A delay at or below zero is normally a broken measurement and fails the job. At a slow ramp into a light load it can be real, though, because the cell may switch before its input has reached 50% of Vdd. ``abvar nldm --sample ci`` found this for nand3_1 at mission_fast_hot, whose output rises ahead of its A input at the two slowest ramps:

.. list-table::
   :header-rows: 1

   * - input slew (ns)
     - load (fF)
     - delay (ps)
   * - 1.8852
     - 1
     - −26.5
   * - 2.5074
     - 1
     - −62.9
   * - 2.5074
     - 3
     - −27.0

The stage therefore keeps a delay at or below zero when it lies after the input ramp starts, that is, above minus half the full 0 to 100% ramp (slew/0.6), and still fails one at or before that point, since no output can answer an input that has not started to move. The Liberty holds these negative values as measured. The kit's own tables have none, because the kit has no corner that is both hot and fast. ``tests/test_characterise.py`` runs the check with a delay just after that limit, one just before it and one exactly on it.

Energy, capacitance and leakage
-------------------------------

Internal energy of an output edge is the charge drawn from VDD over its window times Vdd, less the leakage over the window and less the load's C·Vdd² when the output rises. Leakage over the window is the mean of the supply current at its start and end, where the cell sits in a steady state. This is the definition sign-off uses when it checks rise plus fall energy.

The mean of the two ends is not exact when the two input states leak differently, because the cell sits in the second state for most of the window. The error grows with the window, so internal energy depends slightly on the window rule. At mission_fast_hot inv_8 leaks 59 nW with A low and 192 nW with A high, and in the same runs shortening the window of a falling output into 2.4 pF (slew 0.3294 ns) from 23.12 to 5.77 ns moved its internal energy from 2.97 to 1.84 fJ. By hand, (192 − 59)/2 nW over the 17.35 ns removed is 1.16 fJ. The shorter window carries less of this error. Rise plus fall energy, which sign-off checks, moved by 0.5% at that point.

``fall_power`` can be negative, and is for inv_8 at short slews at every corner (−0.0069 pJ at typ, 0.0186 ns and 1 fF in ``lib/abvar_sg13g2_typ_1p20V_25C.lib``). When the input rises, the charge on the pmos gate capacitance flows back into VDD, and at short slews that is more than the short-circuit charge the edge draws. The falling input draws the same charge from VDD again, so it also sits in ``rise_power``, and over a full cycle it cancels. The hand check in ``tests/test_hand_checks.py`` runs the cell's eight pmos alone at that point, with source and bulk on VDD and drain on a separate source, and finds 6.1 fJ returned to VDD, 88% of the cell's −6.9 fJ. Leakage over the window plays no real part: at slow_1p08V_125C inv_8 leaks at most 3.8 nW, which over the longest window (28.6 ns, at the largest slew and load) is 0.00011 pJ, under 2% of the negative value.

The kit's tables are positive at the same point (0.0089 pJ fall, 0.0103 pJ rise), but their sum, 0.0192 pJ, is within 3% of ours (0.0197 pJ). The kit's characteriser splits this charge between the edges in a way we have not reproduced. We keep the supply charge as measured, because a power tool multiplies each table by its own edge rate and the two rates are equal for any net that toggles, so the total is unchanged.

Pin capacitance is measured in the states of the pin's arcs, that is with the other inputs where the pin switches the output, because every receiving pin on a timed path is in such a state. The output is loaded by 13% of the largest load, and the input ramps up at a 0.174 ns slew and, once the cell has settled, down again. The charge that the input source delivers from the start of each ramp until the output crosses 50%, or until the ramp ends if that is later, divided by Vdd, gives the rise and the fall figure. ``rise_capacitance`` and ``fall_capacitance`` are the means over those states, ``capacitance`` is the mean of the two, and ``rise_capacitance_range`` and ``fall_capacitance_range`` run from the least to the greatest state. Every pin of the four CI cells has one such state (nand3_1 A with B and C high), so its range is a single value. A pin of xor2_1 has two.

A pin that switches its output draws Miller charge as the output moves, about half of it after the output has crossed 50%. That part loads only the tail of the driving edge, not its delay. At typ nand3_1 A draws 2.66 fF rising and 2.77 fF falling up to the output's crossing, while sign-off's own charge over the whole swing, in the CI run on the clean clone of e6a551a, gives 1.97 to 3.28 fF over the side states, the top with B and C high and the bottom where the output cannot switch. Once the output crosses after the ramp has ended, the figure hardly depends on the deck's load, because the Miller charge up to the crossing is set by the output's half swing. ``tests/test_hand_checks.py`` holds nand3_1 A rising at 4% and at 13% of the largest load within 1% of each other. On libraries that took the whole window and every side state, the paths stage of 7fc27e6 on the CI build of bc13f80 timed the first stage of a nand3_1 chain up to 12.1% late in the max analysis (at the range's top) and the chain 15.1 to 16.2% early at depth 16 in the min analysis (at its bottom, 2.0 fF), both past the 10% of Timed paths. inv_8 comes to 20.3 fF rising and 20.2 fF falling at typ, against 23.8 fF in sign-off's charge over the whole swing.

A fanout pin whose output cannot switch presents less than the range's bottom, nand3_1 A with B low about 0.7 fF less. A net that drives such pins is therefore timed slightly late in the min analysis, which a hold check should allow for.

``tests/test_hand_checks.py`` repeats the measurement for inv_8 and for nand3_1 A with B and C high at typ on a plain deck of its own, with the window end found from the saved output waveform, and holds both within 2%.

Leakage is the power delivered by every source in each input state at DC. Each ``leakage_power`` group has its ``when`` over the inputs alone (``A&B&!C``), as the kit writes them, and ``cell_leakage_power`` is the mean over the states.

Threshold voltage
-----------------

The vth stage sweeps |Vgs| on one ``sg13_lv_nmos`` and one ``sg13_lv_pmos`` (W 1 µm, L 0.13 µm) at |Vds| = 50 mV and takes Vth as the |Vgs| where |Id| reaches 100 nA·W/L, interpolating log|Id| between sweep points. k is the negative slope of a straight line through Vth from −60 to 160 °C, so it is positive because Vth falls with temperature. Rows below −40 °C are outside the range the kit's cards were fitted on and are marked extrapolated.

Alpha-power fit
---------------

The sweep stage runs every arc and side state of the CI sample on the tt models at two table points, a light one (0.0186 ns, 4 fF) and a typical one (the grid's middle slew and load, 0.174 ns and 7.8% of the largest load). It covers Vdd 1.00 to 1.40 V in 0.1 V steps by −60, −40, 0, 40, 80, 120 and 160 °C for training, and Vdd 1.05 to 1.35 V by −55, −20, 60, 100 and 140 °C as points the fit never sees. One deck holds both table points of one arc state at one condition, with the transient settings of the nldm stage.

The fit stage fits each arc, output edge and table point with

    Tg = K0·(T/Tref)^m·Vdd / (Vdd − Vth(T))^α,   Vth(T) = Vth0 − k·(T − Tref),

with T in kelvin and Tref at 25 °C. k is the vth stage's, the nmos one for falling outputs and the pmos one for rising outputs, and K0, m, Vth0 and α are fitted on log delay by ``scipy.optimize.least_squares`` with 1 ≤ α ≤ 2 and 0 < Vth0 < 1.0 V. On the unseen points each arc must stay within 5% or 2 ps of ngspice, whichever is larger. An arc that misses is left out of the model set and must stand in ``signoff/pending`` as ``abvar:alpha_fit:ARC`` with its measured error, and the stage fails when such a row is missing or names an arc that passes. In ``reports/alpha_power.md`` every one of the 28 arcs passed, the worst by 3.35% (nand3_1 A falling, light point, at 1.25 V and 60 °C).

A fitted delay outside −60 to 160 °C or 1.00 to 1.40 V is refused with the point named. Below −40 °C, where the kit's cards were not fitted, the result carries the ``extrapolated`` flag. ``tests/test_electrothermal_hand.py`` compares one fitted delay at an unseen point (nor2b_1 A to Y rising, typical point, 1.15 V and 100 °C) with a deck of its own.

Power
-----

The power stage measures every cell of the library, so that the loop sees the whole mix of the mission. At each training condition it drives each input pin in its first sensitising side state at the grid's middle slew, with the cell's typical load plus the mission's wire load (5 fF), and takes the supply energy of both output edges less leakage over each window. Energy per toggle is the mean of the two edges, so it holds half the load's C·Vdd² and the internal energy of both edges, averaged over the pins. The loop interpolates it bilinearly in Vdd and T.

Leakage is the mean over the input states of the DC supply current, at every training and unseen condition. The plain subthreshold law I0·(T/Tref)²·exp(−Vth(T)/(n·kB·T/q)) with Vth(T) the mean of the two devices' lines and a DIBL term η·(Vdd − 1.2 V) missed the unseen points by 167 to 234% (``reports/power.md``). Below about 0 °C the current stops falling with temperature (inv_8 at 1.2 V leaks 83 pA at −60 °C and 101 pA at −40 °C), which the law cannot follow. We therefore add a floor that does not depend on temperature, floor·exp((Vdd − 1.2 V)/slope), and the law with the floor stays within 17% of every unseen point. The loop uses that law. Leakage is about 1 mW of the hot case, so a 17% error moves Tj by under 0.01 K.

Junction temperature
--------------------

The thermal stage reads the mission profile (``abvar/missions/reference.toml`` by default, an example input) and solves Tj = Tamb + θj·P(Tj) as in the electrothermal energy-delay paper (section 3, Fig. 3). Tj starts at Tamb. Each step takes Vth at Tj, the clock f = 1/(Ld·Tg) from the mean fitted delay of the profile's path cells at the typical point (or the profile's fixed frequency), the power P = a·f·Σ N·E + Vdd·Σ N·I + other_power, and then Tj again. It converges when two steps differ by less than the tolerance, and fails with ``NoConvergence`` after the step limit. A counted cell without power data, or an ambient outside −60 to 160 °C, stops it before the first step.

At every step the loop gain G = θj·dP/dTj is taken with its sign and checked before the range. A gain of 1 or more stops the loop with ``ThermalRunaway``. A leakage-dominated die of 750 times the reference cell mix (``tests/cases/mission_leaky.toml``) does this at 118.8 °C, with gains of 0.43, 0.84 and 1.22 over its first three steps. A negative gain is a stable die whose power falls as it warms, for instance when the path slows with temperature and takes the clock and the switching power down with it. At −1 or less the plain step would swing about the answer without settling, so we damp it to Tj + r/(1 − G), where r = Tamb + θj·P − Tj is the step's residual. A next Tj outside −60 to 160 °C at a gain below 1 stops the loop with ``OutOfFittedRange``, which gives the implied Tj and the gain and says nothing about stability. The reference profile mounted at 95 K/W is such a case. Its hot case would reach 160.13 °C at step 2 with a gain of 0.029, so the die lies beyond the fit but is not running away.

A mission has four thermal cases, a slow and a fast supply at each end of its temperature span (Mission corners below gives the reason). The slow cases run at Vdd min and the fast ones at Vdd max. The hot cases take the hot ambient with the profile's activity and other power. The cold cases take the cold ambient with leakage only, the junction of a die that has just been powered or has been idle. We ignore the profile's activity there on purpose, because self-heating would warm the cold corners and, with temperature inversion, hide the slowest case at Vdd min. For the reference profile ``abvar thermal`` gives (``reports/thermal.md``):

.. list-table::
   :header-rows: 1

   * - case
     - Vdd (V)
     - ambient (°C)
     - activity and other power
     - Tj (°C)
   * - slow_hot
     - 1.08 (Vdd min)
     - 85
     - the profile's
     - 116.2
   * - slow_cold
     - 1.08 (Vdd min)
     - −55
     - none (idle)
     - −55.0, extrapolated
   * - fast_cold
     - 1.32 (Vdd max)
     - −55
     - none (idle)
     - −55.0, extrapolated
   * - fast_hot
     - 1.32 (Vdd max)
     - 85
     - the profile's
     - 127.7

The slow hot case settles in three steps at 0.78 W, of which 0.28 W is switching and 0.5 W other power, with the clock at 203.4 MHz and a loop gain of 0.0081. The fast hot case also settles in three steps, at 1.068 W with a loop gain of 0.0105. Of its power 0.565 W is switching, about twice the slow figure, because Vdd max raises both the clock (271.2 MHz) and the energy of each toggle. Both cold cases stay at the ambient and carry the ``extrapolated`` flag.

Mission corners
---------------

Each thermal case gives one mission corner, which is characterised like the kit corners at the case's Vdd and at its Tj rounded to 0.1 °C. The ``extrapolated`` flag follows that rounded temperature wherever it is set, in the thermal result as in the corner, so a Tj of −40.04 °C gives a corner at −40.0 °C with no flag and −40.06 °C one at −40.1 °C with the flag. ``abvar.kit`` holds the rounding and the flag in one place, and the fitted delay, the vth rows and the coverage conditions take the same flag.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - case
     - signs off
   * - mission_slow_hot
     - mos_ss
     - slow_hot
     - late timing of the hot die
   * - mission_slow_cold
     - mos_ss
     - slow_cold
     - late timing of the cold start
   * - mission_fast_cold
     - mos_ff
     - fast_cold
     - early timing of the cold start
   * - mission_fast_hot
     - mos_ff
     - fast_hot
     - early timing of the hot die

We need both ends of the temperature span at each supply because the kit's lv devices show temperature inversion (Design review findings, Review after the POCV stage, row 18). At Vdd min some arcs are slowest cold, so a hot late corner alone would miss their slowest case. At Vdd max some are fastest hot, so a cold early corner alone would miss their fastest. Other arcs keep the usual order, and some change order across the table (Corner coverage below gives the figures). Late timing therefore signs off at both slow corners and early timing at both fast ones.

The cold corners of the reference mission lie at −55.0 °C, below the −40 °C down to which the kit's cards were fitted, so both carry the ``extrapolated`` flag in their Liberty header and in every report.

``signoff/ci.toml`` holds seven corners, the three kit corners and the four mission corners. ``tests/test_ci_config.py`` holds the mission corners' process, Vdd and temperature to the loop's latest result in ``build/thermal.json``, so a change in the loop shows as a failing test until the configuration follows. A failed loop writes no ``build/thermal.json``, so no mission corner can be built from it. The kit has no tables at these corners, so sign-off's kit median comparison does not apply to them, while every arc is still compared with sign-off's own ngspice runs.

Monte Carlo
-----------

A Monte Carlo sample is one deck with one seed. The mc stage writes ``.option seed = N`` into the netlist, because ngspice draws both the global and the mismatch parameters while it reads the netlist, so ``set rndseed`` in ``.control`` would come too late. The seeds and the sample count of every study come from the sample plan (Sample plan below). A sample deck is the arc deck of the nldm stage with one instance of the cell for each arc state, each on its own supply, input source and load. It steps through its points with ``alter`` only, which keeps the draws, and ends by measuring its first point again. A sample whose repeated point differs from the first in any measure fails, and a failed sample fails the study with its run folder named. No sample is dropped or replaced. The coverage stage adds samples at the point that sets a global derate with a deck of another form (Corner coverage below). It holds that one point and runs it once, and a deck of the same form on the study's first seed must give the study's figures at that point exactly.

The global-and-local study uses the section that ``doc/kit_notes.rst`` describes, the kit's tt global statistics together with its mismatch, because the kit has global statistics only at tt. It runs at the Vdd and Tj of each of the four thermal cases with the tt models. For the reference mission these are 1.08 V at 116.2 °C (slow_hot) and at −55.0 °C (slow_cold), and 1.32 V at −55.0 °C (fast_cold) and at 127.7 °C (fast_hot). Before the study, the stage runs the composition check of the generated section on a range of seeds of its own and stops when it fails.

The points lie off the kit's index grid in both axes, with the largest slew and load in the last interval of each, so that the comparison below interpolates the tables as STA would.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - input slew (ns)
     - 0.051, 0.45, 1.8
   * - load (fraction of max_capacitance)
     - 0.05, 0.3, 0.8

The full run takes all nine points for all eight cells at every case. CI takes the diagonal (0.051 ns with 0.05, 0.45 ns with 0.3, 1.8 ns with 0.8), which holds every slew and every load once at a third of the cost, on the cells that ``PLANS`` in ``abvar/montecarlo.py`` sets out:

.. list-table::
   :header-rows: 1

   * - case
     - CI cells
   * - slow_hot
     - buf_1, nand3_1
   * - slow_cold
     - buf_1, inv_8, nand3_1
   * - fast_cold
     - buf_1, nand3_1
   * - fast_hot
     - buf_1, inv_8, nand3_1

buf_1 and nand3_1 are CI's chain cells, and an AOCV file's global derate must bound every cell that has a table in it (AOCV derates below), so both run at every case. buf_1 runs only at the first point of the diagonal (0.051 ns with 0.05 of its max_capacitance, 15 fF), the one nearest a chain stage, which keeps its decks to two transients (the point and the first one again). The cells of one case share that case's seeds. The choice and its cost are in ``reports/budget.md`` (Global-and-local study of the chain cells).

inv_8 takes the two cases where the inversion shows most in it, the cold start at Vdd min and the hot die at Vdd max. Both Monte Carlo results record the plan they ran. Putting every arc state of a cell in one deck saves 4% against a deck for each (1.34 s against 1.39 s a nand3_1 sample at slow_hot, ``abvar levers``). The study steps at 19.93 ps at most, twice the nldm step, at 0.61 of the cost (2.21 s a sample at the nldm step), which pays for the added samples at the points that set G (Corner coverage below). ``abvar levers`` holds it to the nldm step on the study's 50 seeds of nand3_1 at slow_hot: σ, μ and μ ± 3σ of every arc, edge and point must stay within half the sigma check's bound, as the local study's step must (``reports/budget.md``, Monte Carlo sample decks). On the CI build of aab5155 σ lay within 0.14% of the nldm step's, μ and μ ± 3σ within 0.05%, and the largest move was 1.7% of the bound. In the timestep study this step kept every delay within 0.27% of the reference and missed the 0.5% only on an output transition (0.522%), and transitions stay out of the derates.

The local study runs the kit's mismatch sections at the four mission corners themselves, mos_ss_mismatch at the two slow ones and mos_ff_mismatch at the two fast ones, with the same plan of cells, on seeds of each corner's own. In CI that is nand3_1 at mission_slow_hot and mission_fast_cold and inv_8 at mission_slow_cold and mission_fast_hot, and the full run takes every cell at every corner. Its sample decks hold every arc state of a cell and step through the cell's sigma grid and the checkpoints off it (below), 44 points and the first one again. Two levers keep the decks affordable. Each point's window comes from the corner's own nldm tables, the ramp and then 1.25 times the slowest state's delay plus three of its output transitions, rather than the nldm stage's rule. A window that proves too short still fails the sample, because every point checks that both edges settled within 1% of the rail. The transient steps at 49.85 ps at most, five times the nldm step, and ``abvar levers --study local`` holds σ at that step to σ at the nldm step on the same seeds (``reports/budget.md``). A third lever was built and measured, and not taken. It puts every slew of one grid load into one transient as a pulse train, each pulse in the window it had alone, so a deck runs 10 transients instead of 45: seven trains, the two checkpoints alone, and the whole first train again at the end, because a pulse inside a train starts from the state the pulses before it left. ``abvar levers --study local --lever trains`` ran both forms on the first 10 seeds at the study's step on two cores (``reports/budget.md``). The saving is only each transient's start-up, and the trains cost it back: an inv_8 deck took 13.0 s against 14.1 s, about 0.03 s saved a transient, and a nand3_1 deck took 17.2 s against 15.5 s. The trains also moved σ of nand3_1 C falling by up to 1.6 times the sigma check's bound (the late transition at a 2.5 ns ramp into 1 fF at mission_slow_hot, 4.35 ps against 2.72 ps), where the lever may move it by a fifth of the bound. inv_8 stayed within 19.5% of the bound. A probe deck outside the project's commands traced the cause: at the start of the later pulses of a train the internal nodes of nand3_1's nmos stack sat at 0.60 to 0.70 V against 0.89 to 0.91 V at DC, because the windows wait only for the output to settle. The same probe measured the start-up itself on the sample000 decks of both cells at mission_slow_hot and mission_fast_cold: 7 to 15 ms a transient (45 transients stopped at 20 ps, less the 0.25 to 0.28 s deck start), 2.5 to 4.3% of a deck, and valgrind counted 1.2% (inv_8) and 2.7% (nand3_1) fewer instructions for a deck of trains, because each pulse still starts on a ramp corner with small steps and every measure searches a vector six times as long. So the local study keeps a transient a point. With both cells at the two corners of the earlier design, CI's local study took 1580 s on two cores on a clean clone, on a day when every CI part ran about 1.5 times as long as before (1026 s then, ``reports/budget.md``), past the ten minutes that the budget gives it with its checks, and ``signoff/pending`` holds that figure. CI's local study now takes one cell a corner, which gives four decks a seed, one at each corner. That still took 1440 s on two cores, and CI as a whole ended 23 s past the hour on a clean clone while the machine ran slowly (``reports/budget.md``), so CI's local study also takes 30 samples where the rest of CI's Monte Carlo takes 50 (Sample plan below). The full run keeps 200 at every corner. At 30 samples the 95% interval of a σ runs from 0.80 to 1.34 times its value, against 0.84 to 1.25 at 50.

At a slow ramp into a light load the output can cross 50% before the input does (Arcs above), and a mismatch sample may do so where the nominal cell does not, as one nand3_1 sample at mission_fast_cold did (Design review findings, Found while building, B3). The local study keeps any delay at or below zero and does not apply the nldm stage's limit at the start of the input ramp. Transitions must still be positive.

Sample plan
~~~~~~~~~~~

The sample plan in ``abvar/sampleplan.py`` gives every study its sample count and its seeds, one plan for CI and one for the full run. A study that runs at every case or mission corner draws from a range of seeds of its own at each, so that the corners' sampling errors are independent. With one seed list at every corner, a fresh 200-seed draw found the sampling errors of the local study's nand3_1 figures at mission_slow_hot and mission_fast_cold correlated at 0.93, so both corners leaned the same way (abvar architecture, Decks and the ngspice runner, Sample identity).

.. list-table::
   :header-rows: 1

   * - study
     - ranges
     - CI samples
     - full-run samples
   * - global-and-local
     - one a case
     - 50
     - 200
   * - local
     - one a mission corner
     - 30
     - 200
   * - table chains
     - one a mission corner
     - 8
     - 200
   * - mixed chains on the mismatch section
     - one a mission corner
     - 8
     - 200
   * - composition check
     - one
     - 50
     - 200
   * - ``abvar pocv-grid``
     - one
     - ``--samples`` (10 by default)
     - ``--samples``
   * - direct draw of ``abvar derate-check``
     - one a case
     - 300
     - 300
   * - the point that sets each G
     - the global-and-local range of its case
     - 200
     - 200

The mixed chains on the global-and-local section take no range of their own. At each case they run on the first seeds of the global-and-local study there, so that every chain sample has the global draw of a sample that the corner's G came from, and the chains stage stops when ``build/mc.json`` records other seeds at that case. The ranges start 1000 seeds apart, in the order of the table and then of the cases (slow_hot, slow_cold, fast_cold, fast_hot), from seed 100000 in CI and 200000 in the full run. The direct draw came last, so its ranges follow all the others (118000 onward in CI) and no earlier range moved. The point that sets a global derate takes the first 200 seeds of the global-and-local range of its case, so its first 50 in CI are the study's own and the rest follow them (100050 to 100199 at slow_hot). A range holds at most 1000 samples, so no two ranges meet at any count the plan allows, which ``tests/test_sampleplan.py`` checks over both plans. Seeds 21000 to 21007 and 881000 to 881199 were drawn as fresh seeds in a review and stay out of every range, so that a later fresh draw on them is still fresh.

The levers that run a study again (``abvar levers`` and ``abvar levers --study chains``) take that study's first seeds at each case. The results record each case's first and last seed, and the Liberty header and the AOCV file name the seeds of their corner.

A mission profile holds the mission's physics only. It may set ``samples`` and ``seed_base`` for the full run, which then takes that count in every study and starts its ranges from that base. A count below 2 or above 1000, a negative base, a base that puts a range on CI's seeds or on the fresh ones, and any key the reader does not know fail with the key named. The full run's 22 ranges span 22000 seeds, so a base below 21008 meets the fresh seeds 21000 to 21007.

POCV sigma tables
-----------------

Each cell has a sigma grid of its own. It starts from four slews and four loads, log-spaced over the cell's delay grid (0.0186 to 2.5074 ns, and 1 fF to max_capacitance), and gains the geometric middle of each interval where bilinear interpolation missed its bound, in two passes. ``abvar pocv-grid`` picked the first on a lattice twice as dense, with 10 seeds: the log-spaced grid alone missed at 180 of 3168 lattice figures, by up to 7.8 times the bound, and adding the middle of the third slew interval and of the second and third load intervals cleared them all (``reports/pocv.md``). On that 5 by 6 grid, ``abvar mc --study local --sample ci`` and ``abvar pocv`` (50 seeds) still missed the checkpoint in the last interval in four of eight timing groups, by up to 2.05 times the bound, so the second pass adds the middle of the new last interval of each axis. The grid is then 6 by 7.

.. list-table::
   :header-rows: 1

   * - cell
     - slews (ns)
     - loads (pF)
   * - inv_8
     - 0.0186, 0.0954, 0.489, 1.1076, 1.6662, 2.5074
     - 0.001, 0.013389, 0.04899, 0.179256, 0.655907, 1.25466, 2.4
   * - nand3_1
     - 0.0186, 0.0954, 0.489, 1.1076, 1.6662, 2.5074
     - 0.001, 0.006694, 0.01732, 0.044814, 0.115949, 0.186507, 0.3

A mission library carries the sigma tables of the cells that the local study ran at its corner. In CI these are nand3_1 at mission_slow_hot and mission_fast_cold and inv_8 at mission_slow_cold and mission_fast_hot, and the other cells carry none until the full run.

For every timing group the stage writes ``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` on that grid. σ is the sample standard deviation. The early side is the root mean square of the deviations below the mean, doubled, over n − 1, and the late side is the same above the mean, so that both equal σ on a symmetric spread and their squares average to σ². A table is one group with ``sigma_type : early_and_late`` holding σ, unless the side test below finds early and late apart at some grid point, and then it is two groups, ``early`` and ``late``. A pin with several sensitising states gets a ``when`` group for each, and its unconditioned group takes the greatest figure of its states at each point, as its delay tables take the slowest state. The header names the model section, the seeds, the sample count and the command of the study.

Early and late
~~~~~~~~~~~~~~

CI's tables come from 30 samples, so each side rests on about 15 deviations and scatters by about a seventh of σ. On a normal spread late and early then lie more than 10% apart at a grid point in about four draws of ten, so a fixed margin between the two, such as the 10% the stage first used, splits nearly every table of 42 points somewhere, even where the spread is symmetric. Each side of a split table then carries its own scatter where one σ from all the samples would do. We therefore split a table only where early and late differ by more than their own sampling allows.

At each grid point the test takes the deviations dᵢ from the sample mean and forms T = Σ dᵢ|dᵢ|, the squared deviations above the mean less those below, which is (n − 1)(late² − early²)/2. On a spread symmetric about its mean T has mean 0. Its variance is not Σ dᵢ⁴, as it would be if the signs of the deviations were exchangeable given their sizes, because deviations from the sample mean sum to zero and so tie the signs to the sizes. Moving the centre by δ moves T by about −2δ Σ|dᵢ|, so to first order each sample adds uᵢ = dᵢ(|dᵢ| − 2ā) to T, where ā is the mean of |dᵢ|, and the test statistic is z = T / √(Σ uᵢ²). On a normal spread Σ uᵢ² comes to (3 − 8/π)σ⁴ ≈ 0.45σ⁴ a sample against 3σ⁴ for Σ dᵢ⁴, so leaving out the mean's own scatter would shrink z about 2.6 times and hardly any table would split. This is the delta-method spread of ln(late/early) with the samples' own fourth moment, so heavy tails widen it. In the unit tests z has a standard deviation between 0.95 and 1.1 over 4000 fixed-seed sets of 30 normal samples, and of 50 normal or 50 Laplace samples.

A table splits when |z| passes the normal quantile at two-sided level 0.01/N at any of its N comparisons, where N counts every grid point of every state of the timing group. On the 6 by 7 grid N is 42 for a group of one state (|z| above 3.67) and 84 for the unconditioned group of a pin with two states (3.85). The 1% is thus family-wise for each table, by Bonferroni, which holds even though the grid points share their seeds. At 30 samples such a threshold needs a clear asymmetry. For example, 30 samples at the quantiles of an exponential spread have late 1.58 times early but give only z = 2.00, under even the 2.58 of a single comparison. Normal samples with a fifth of them (6 of 30) moved 6σ up give a median z of 3.93 over 1000 seeded draws and split a 42-point table in 72% of them. ``tests/test_pocv.py`` holds the figures of this section at 30 samples. ``abvar pocv`` records each table's count, threshold and largest z beside the table in its results.

Checkpoints
~~~~~~~~~~~

Every sample deck also measures three checkpoints: ``off_grid`` at the middle of the second interval of both axes, ``last_interval`` at the middle of the last interval of both, and ``grid_point`` on a grid point (the second largest slew with the second load), which is read from that point's own measurement. At each, the bilinear value of every written table is compared with the same figure taken directly from the samples at that point. Both come from the same decks and seeds, so the sampling is common to both and the comparison measures the table and its interpolation. The bound is 10% or 1 ps, whichever is larger. A timing group that misses at any checkpoint keeps its delay tables but has its sigma tables left out of the Liberty, so STA applies no sigma to that arc, and ``abvar pocv`` fails unless ``signoff/pending`` holds the row ``abvar:pocv:CELL/ARC/CORNER`` stating its worst error, and fails as well when such a row stands for a group that passes. ``tests/test_pocv_hand.py`` recomputes the nand3_1 A falling delay checkpoint in the last interval at mission_slow_hot by hand, the direct figures from the samples with ``statistics`` and the bilinear value from the written Liberty table, and the stage must agree within 0.01%.

Second simulation
~~~~~~~~~~~~~~~~~

``abvar pocv-check`` runs a second simulation at every mission corner. At each corner it takes the timing group and grid point where the written rise and fall delay σ differ most, and runs that point again in sample decks of its own on the same seeds and step. Each of the four written tables must lie within 2% of those decks at that point. A corner whose rise and fall σ lie close together cannot show a swapped edge, so the widest of the four corners must have them more than 4% apart, twice the bound. ``tests/test_pocv_second.py`` writes the library again and repeats the comparison, and the planted fault ``sigma_rise_fall_swapped``, which puts each rise table where the fall one belongs, fails it.

``reports/pocv.md`` holds the figures of the CI run of ``tests/ci.sh`` on 7bc1698 (2026-12-21, eight cores). Its local study took 30 samples at each mission corner on seeds of the corner's own (104000 to 104029 at mission_slow_hot, and 105000, 106000 and 107000 onward at mission_slow_cold, mission_fast_cold and mission_fast_hot), and ``abvar pocv`` and ``abvar pocv-check`` followed. All eight timing groups pass the checkpoint gate, nand3_1's three at mission_slow_hot and mission_fast_cold and inv_8's one at mission_slow_cold and mission_fast_hot. Every table is one ``early_and_late`` table, since the largest \|z\| of any comparison was 3.21 (nand3_1 B fall transition at mission_fast_cold) against thresholds of 3.67 and more.

The worst checkpoint errors of inv_8 are +3.97% at mission_slow_cold and +5.23% at mission_fast_hot. Those of nand3_1 reach +11.78% (A falling delay at mission_slow_hot, 0.64 ps) and, on a σ of 1.4 ps, +38.81% (B rising transition at mission_slow_hot, 0.53 ps), all within the bound of 10% or 1 ps. The checkpoint nearest its bound is nand3_1 C rising transition at mission_fast_cold in the last interval (+0.75 ps, +7.47%, 75% of its 1.003 ps bound). σ of nand3_1 runs from 0.20 to 101 ps. Its largest is the falling transition of A into 0.3 pF at mission_slow_hot, and its largest delay σ, 95 ps, is A falling at a 2.5 ns ramp into 0.3 pF there.

The second simulation ran at these points:

.. list-table::
   :header-rows: 1

   * - corner
     - cell and pin
     - slew (ns)
     - load (pF)
     - rise σ (ps)
     - fall σ (ps)
     - apart
   * - mission_slow_hot
     - nand3_1 A
     - 0.489
     - 0.044814
     - 4.98
     - 15.99
     - 221%
   * - mission_slow_cold
     - inv_8 A
     - 1.1076
     - 0.001
     - 3.35
     - 8.14
     - 143%
   * - mission_fast_cold
     - nand3_1 A
     - 0.489
     - 0.115949
     - 5.82
     - 13.56
     - 133%
   * - mission_fast_hot
     - inv_8 A
     - 0.0186
     - 2.4
     - 5.90
     - 4.02
     - 47%

All 16 written figures matched their second simulation within 0.0003%.

OpenSTA and the sigma tables
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA 3.1.0 reads ``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition`` inside each ``timing`` group, either as one group with ``sigma_type : early_and_late`` or as an early and a late group of the same name. It reads them with no warning when their template is declared with ``lu_table_template`` (``input_net_transition`` by ``total_output_net_capacitance``), and the library needs no other attribute for them. A template declared with ``ocv_table_template`` is not found (``Warning 1253: ... table template sigma_2x2 not found.``), and every table naming it is dropped. A ``sigma_type`` other than ``early``, ``late`` or ``early_and_late`` drops its table without any warning, while a group with no ``sigma_type`` counts as ``early_and_late``. ``abvar.opensta`` fails on any warning and on any stage of its path for which OpenSTA applies no sigma, so either mistake stops a run where it touches that path. Our writer writes only the three valid types and checks each table before it writes it.

The tables only apply in ``normal`` POCV mode. ``abvar/sta/pocv_path.tcl`` calls ``sta::set_pocv_mode normal`` before ``read_liberty``, because switching the mode after a timing update crashes OpenSTA 3.1.0. A probe outside the test suite saw it abort with ``free(): invalid pointer`` there. The quantile, ``sta::pocv_quantile``, defaults to 3.0, and the script prints both settings into its log. ``abvar.opensta.run`` runs the script in a folder such as ``build/sta/mission_slow_hot/`` and leaves ``sta.log``, ``path_report.txt`` and ``path.json`` there.

OpenSTA looks up a stage's sigma at the same input slew and load as its mean. The max path uses the late table and the min path the early one. The transition sigma changes no delay, because the next stage looks up its tables at the mean slew. It only shows in the slew column at a driver pin, as the mean slew plus or minus 3σ.

The Delay column of ``report_checks`` is the step in the path's arrival, so only the first stage shows its own μ + 3σ. The script therefore prints ``report_dcalc`` for every stage, and the per-stage mean and sigma are taken from there. Note that ``report_dcalc`` labels its two sigma lines early and late but prints the late table for both under ``-max`` and the early table for both under ``-min``.

How the stage sigmas add up was measured on the three-stage path (inv_8, nand3_1 with B and C tied high, inv_8) that the earlier two-cell mission libraries were timed on, with the hand-written ``tests/cases/pocv_three_stage.lib``, an 80 ps input transition and a 0.35 pF output load. The stage figures below are OpenSTA's, from ``build/sta/pocv_three_stage/path.json`` as written by ``python3 -c 'from abvar import opensta; opensta.run("tests/cases/pocv_three_stage.lib", "build/sta/pocv_three_stage")'``, in ns. The two right-hand columns of the second table are computed from them.

======== ===== ====== ========= ========= ========= ==========
path     stage edge   slew in   load/pF   mean      σ
======== ===== ====== ========= ========= ========= ==========
max      u1    rise   0.080000  0.00226   0.046171  0.002930
max      u2    fall   0.032527  0.0228    0.327115  0.018476
max      u3    rise   0.411714  0.35      1.079012  0.050662
min      u1    fall   0.080000  0.00226   0.039829  0.002581
min      u2    rise   0.025700  0.0228    0.213488  0.005016
min      u3    fall   0.295654  0.35      0.831177  0.039382
======== ===== ====== ========= ========= ========= ==========

======== ========= ========== ================ ===============
path     Σμ        reported   Σμ ± 3·√(Σσ²)    Σμ ± 3·Σσ
======== ========= ========== ================ ===============
max      1.452298  1.614315   1.614314         1.668502
min      1.084494  0.965142   0.965142         0.943557
======== ========= ========== ================ ===============

``python3 -m pytest -q tests/test_opensta.py`` repeats the run and interpolates the same tables by hand with liberty-parser and numpy at each stage's slew and load. It holds every stage mean and σ to the hand figure within 3e-6 ns, which is the rounding of the printed sixth decimal with some room, and both arrivals within 1e-5 ns.

OpenSTA 3.1.0 therefore adds the stage variances and applies the quantile to their root sum of squares. It does not add each stage's 3σ. The test keeps this observation true against the installed OpenSTA, and it also checks that the linear sum, or swapped early and late tables, would move both arrivals by more than its tolerance.

abvar architecture (POCV sigma tables) expected the linear sum (``doc/design_review.rst``, B1). Path variation is still signed off with the AOCV derates, which also carry the global derate. The POCV tables serve tools that combine sigmas statistically, and OpenSTA 3.1.0 in ``normal`` mode is one of them. Its root sum of squares treats the stages as independent, which fits local mismatch but not the global spread.

Only the ``report_checks`` text is read. A probe outside the test suite found that ``-format json``, ``get_property`` on the arrival and slack of a pin, and ``report_worst_slack -max`` did not give the μ + 3σ arrival that ``report_checks`` prints. The first two gave the mean, and the last applied the quantile on the optimistic side.

``abvar pocv-check`` runs the same script on every mission library as written, on a three-stage path through the cells that carry sigma tables there. That is inv_8, nand3_1, inv_8 where both have them (``abvar/sta/three_stage.v``), and otherwise three inv_8 (``three_stage_inv_8.v``) or three nand3_1 from A with B and C tied high (``three_stage_nand3_1.v``). In CI the slow hot and fast cold corners take the nand3_1 path and the other two the inv_8 path. The stage fails on any warning or on a path stage without sigma. ``reports/pocv.md`` gives each library's arrivals with both sums beside them, and in the CI run on the clean clone of e6a551a, on the present libraries, the root sum of squares held at every corner (in ns):

.. list-table::
   :header-rows: 1

   * - corner
     - path
     - reported
     - Σμ ± 3·√(Σσ²)
     - Σμ ± 3·Σσ
   * - mission_slow_hot
     - max
     - 3.961695
     - 3.961695
     - 3.971785
   * - mission_slow_hot
     - min
     - 1.642238
     - 1.642237
     - 1.632859
   * - mission_slow_cold
     - max
     - 0.301426
     - 0.301427
     - 0.303471
   * - mission_slow_cold
     - min
     - 0.260781
     - 0.260782
     - 0.258317
   * - mission_fast_cold
     - max
     - 1.643937
     - 1.643937
     - 1.649495
   * - mission_fast_cold
     - min
     - 0.660640
     - 0.660639
     - 0.655818
   * - mission_fast_hot
     - max
     - 0.146837
     - 0.146838
     - 0.147958
   * - mission_fast_hot
     - min
     - 0.134598
     - 0.134598
     - 0.133436

Corner coverage
---------------

For every arc, output edge and point we take the sample mean μ and the sample standard deviation σ, with its 95% chi-square interval. The late check compares μ + 3σ with slow tables at both slow conditions (slow_hot and slow_cold), and the early check compares μ − 3σ with fast tables at both fast conditions (fast_cold and fast_hot). Each check is made against the kit's own Liberty (slow_1p08V_125C for late, fast_1p32V_m40C for early), against our ngspice run of that same kit corner, and against the mission corner of its own condition (mission_slow_hot for slow_hot, and so on). A gap against the kit's table that does not show against our own run comes from a difference of netlists, not from spread.

The tables are read with liberty-parser. An arc with a side condition takes the timing group whose ``when`` is the same logic function, and otherwise the pin's unconditioned group. The kit writes ``(A1 * !A2)`` where we write ``A1&!A2``, which is why conditions are compared as functions. The tables are interpolated bilinearly at the point's slew and load, and a point outside a table is an error rather than an extrapolation.

The ratio is μ ± 3σ over the table value. A late ratio above 1 or an early ratio below 1 is not bounded, and that ratio is the derate that would bound it. For each arc and edge the report gives the worst point, the one with the largest late or the smallest early ratio. Delays make the findings and the derates. Output transitions are compared the same way and reported, but they stay out of the derates.

The global derate G of a mission corner must cover the sampling error of its own figures, because at 50 samples σ lies within 0.84 to 1.25 times its true value only 95% of the time and μ ± 3σ falls short of the true 3σ point about half the time. That interval is wider than the 10% within which the σ that G stands for must match direct Monte Carlo, so the point that sets G takes more samples. The study's figures choose the cell and point, where the ratio of μ ± kσ over the mission table lies furthest out. The coverage stage then runs that point alone on the next seeds of the study's range at its case, up to 200 samples, the specification's largest count, at which σ's 95% interval narrows to about ±10% (Sample plan above). Each added deck holds every arc state of the cell, so every arc at that point gains the samples, and one more deck on the study's first seed must give the study's figures there exactly. G rests on the one-sided normal tolerance bound μ ± kσ of the point's 200 samples, which lies beyond the 3σ point of the spread with 80% confidence. For n samples k = t′(0.80; n − 1, 3√n)/√n, the quantile of the noncentral t distribution, which gives 3.150 at 200 samples and 3.325 at 50. At 200 samples G thus stands for 1.05 times the point's σ, the middle of the window between bounding the spread and the specification's 10%. A fixed widening of σ from 50 samples cannot meet that two-sided bound: a 95% bound there takes about 1.22 times the study's σ (Design review findings, Review after the AOCV stage, row 34). G of a slow mission corner is the largest ratio of μ + kσ to its own delay table over every arc state and edge of the cell at that point, and never less than 1. That of a fast one is the smallest ratio of μ − kσ there, and never more than 1. The point stays the one the study chose, even where another point of 50 samples would now lie further out, because the 50-sample figures are the ones whose error G must not carry, and ``abvar derate-check`` holds G to every point of its table cells (Direct check of G below). ``tests/test_coverage.py`` holds k to an integral over the chi-square law of σ (within 10⁻⁴ of 80% at 30, 50 and 200 samples) and to the closed-form approximation within 1% at 50 and 200, and over 40000 seeded sets of 50 normal samples μ − kσ lay at or below the 3σ point in 80.0% of them (the test allows 0.6 points either way), against 48.0% for μ − 3σ. The AOCV stage multiplies each mission corner's derates by G (AOCV derates below).

The kit's stat file never varies the global pmos mobility (``doc/kit_notes.rst``), so σ of a rising output lacks that part, and the report marks every rising σ so. Results at both cold conditions lie below −40 °C and are marked extrapolated.

Temperature inversion
~~~~~~~~~~~~~~~~~~~~~

The report opens with the inversion itself, read from the nominal tables of the four mission libraries at the study's points and at the review's points (a 0.174 ns input into 0.1 pF for inv_8 and into 0.01 pF for nand3_1). For every cell, arc and output edge, ``span_ends`` compares the cold and the hot table at each supply, and ``span_end`` names the end that is the late case at Vdd min (the slower) and the one that is the early case at Vdd max (the faster). At the review's points ``abvar coverage`` gives these falling delays (``reports/coverage.md``):

.. list-table::
   :header-rows: 1

   * - arc and point
     - Vdd min cold (ps)
     - Vdd min hot (ps)
     - cold/hot
     - Vdd max cold (ps)
     - Vdd max hot (ps)
     - cold/hot
   * - inv_8 A, 0.174 ns, 0.1 pF
     - 148.23
     - 137.84
     - 1.0754
     - 82.36
     - 77.86
     - 1.0578
   * - nand3_1 A, 0.174 ns, 0.01 pF
     - 226.52
     - 213.66
     - 1.0602
     - 119.74
     - 124.83
     - 0.9593

At these points inv_8 is slower cold at both supplies, so at Vdd max its fastest case is the hot die. nand3_1 is slower cold at Vdd min as well, but at Vdd max it keeps the usual order and is fastest cold. Over the 14 arc edges of the four cells, the cold start at Vdd min is the late case of 6 at every point and of 8 more at some points, while the hot die is the late case of none at every point. At Vdd max the cold start is the early case of 7 at every point, and the hot die is the early case of the other 7 at some points. Neither kit corner, slow at 125 °C or fast at −40 °C, therefore stands for its end of the span.

Findings
~~~~~~~~

``reports/coverage.md`` holds the figures of the CI run of ``tests/ci.sh`` on the clean clone of 02703e6 (2026-12-22). Its ``abvar mc --sample ci`` took 50 samples at each case on seeds of the case's own (100000 to 100049 at slow_hot, and 101000, 102000 and 103000 onward at slow_cold, fast_cold and fast_hot), and ``abvar coverage`` took the point that sets each G to 200 (next section). A figure at such a point rests on its 200 samples. No table bounds the spread of a falling output of nand3_1 or inv_8 at any case where they ran.

At slow_hot nand3_1 falling reaches 1.1017 of the kit's slow table (C at 0.45 ns and 90 fF) and 1.1474 of mission_slow_hot (B there), and its rising outputs and buf_1 stay within every slow table. At slow_cold nand3_1 falling reaches 1.2763 of the kit's slow_1p08V_125C table (C at 1.8 ns and 0.24 pF, 1.3301 of our own run of it), inv_8 falling 1.0945 at 0.051 ns and 0.12 pF (1.1648 of our own run) and buf_1 falling 1.0037. The kit's 125 °C corner therefore still does not bound the cold start. There every rising output stays within the kit's table, while those of inv_8 and nand3_1 exceed our own run of it by up to 3.5% (nand3_1 B), and nand3_1 B rising reaches 1.0045 of mission_slow_cold.

At fast_cold nand3_1 falling goes down to 0.7717 of the kit's fast table and 0.8042 of mission_fast_cold. Its rising outputs fall short of the kit's fast table by up to 3.7% and those of buf_1 by 0.6%, while our own run of that corner and mission_fast_cold bound all of them. buf_1 falling is bounded only by mission_fast_cold (0.9792 of the kit's table, 0.9987 of our own run). At fast_hot inv_8 falling goes down to 0.8869 of the kit's fast table and 0.9316 of mission_fast_hot, and nand3_1 falling to 0.8458 of the kit's and 0.8228 of mission_fast_hot. nand3_1 B rising falls 0.3% short of the kit's fast table there and A rising 0.2% (at 1.8 ns and 0.24 pF), and buf_1 is bounded by every table.

nand3_1 sets the global derate G of every mission corner, from its tolerance bound on the 200 samples of its point with k = 3.150 (the same run). The ratio of μ ± 3σ at the point that sets G is given beside it. Each cell's own derate is given as well. Those of buf_1 and inv_8 rest on the study's 50 samples (k = 3.325), and a cell that the study did not run at a case has none.

.. list-table::
   :header-rows: 1

   * - mission corner
     - check
     - G
     - worst arc and point
     - μ ± 3σ there
     - buf_1
     - inv_8
     - nand3_1
   * - mission_slow_hot
     - late
     - 1.1628
     - nand3_1 B falling, 0.45 ns, 0.09 pF
     - 1.1474
     - 1.0000
     - not run
     - 1.1628
   * - mission_slow_cold
     - late
     - 1.2829
     - nand3_1 C falling, 0.051 ns, 0.015 pF
     - 1.2627
     - 1.0536
     - 1.1893
     - 1.2829
   * - mission_fast_cold
     - early
     - 0.7855
     - nand3_1 C falling, 0.45 ns, 0.09 pF
     - 0.8042
     - 0.9800
     - not run
     - 0.7855
   * - mission_fast_hot
     - early
     - 0.8074
     - nand3_1 C falling, 1.8 ns, 0.24 pF
     - 0.8228
     - 1.0000
     - 0.9084
     - 0.8074

Direct check of G
~~~~~~~~~~~~~~~~~

G, the coverage ratios and the AOCV stage's global chain playback all rest on the study's own seeds of each case (Design review findings, Review after the AOCV stage, row 30), so none of them can show G short. ``abvar derate-check`` therefore sets each corner's G against a global-and-local draw of its own. At each case it runs the study's sample decks of every cell that has a table in the corner's AOCV file (buf_1 and nand3_1 in CI) on 300 seeds of the direct draw's range (Sample plan above), with the study's models, conditions, points and step. Each deck ends by measuring its first point again, as the study's do. The 95% interval of σ from 300 samples runs from 0.926 to 1.087 times σ, inside the 10% that the check must resolve. It refuses a G whose point holds fewer samples than the plan gives it.

At the point that sets G, G stands for σG = (G·T − μ)/3 at a slow corner and (μ − G·T)/3 at a fast one, with the draw's mean μ and the mission table's value T. G bounds the draw when σG is at least the draw's σ, and the two must match within 10% or 1 ps, the specification's sigma bound. The check also takes the draw's μ ± 3σ over the mission table at every arc, edge and point of those cells, and G must bound each of them. A corner that misses at the point that sets G stands in ``signoff/pending`` as ``abvar:derate_check:CORNER``, and one whose G leaves a point unbounded as ``abvar:derate_bound:CORNER``, each stating its figure. The command fails when a row is missing, states another figure or stands for a corner that passes, and in CI ``tests/test_derate_check.py`` holds the committed report and ``signoff/pending`` to each other and fails when the build's G or the point that sets it differs from the one the report checked, so a G that moves calls for the check again. The draw takes 2400 decks, so it runs outside CI, after ``abvar aocv``.

On the CI build of aab5155 (``tests/ci.sh`` on eight cores), with ``abvar coverage`` and ``abvar aocv`` run again by the code of 37ada6b, which built the G and the points of the clean clone of 02703e6, ``abvar derate-check`` (seeds 118000 to 118299 at slow_hot, and 119000, 120000 and 121000 onward at the other cases, 2249 s of ngspice on eight workers) gave, times in ps:

.. list-table::
   :header-rows: 1

   * - mission corner
     - point that sets G
     - study σ (200)
     - direct σ (300, 95% interval)
     - σG against direct σ
     - G bounds there
     - points of nand3_1 and buf_1 that G bounds
   * - mission_slow_hot
     - nand3_1 B falling, 0.45 ns, 0.09 pF
     - 114.4
     - 118.1 (109.4 to 128.4)
     - +1.5%
     - yes
     - 20 of 20
   * - mission_slow_cold
     - nand3_1 C falling, 0.051 ns, 0.015 pF
     - 31.8
     - 32.0 (29.6 to 34.8)
     - +7.1%
     - yes
     - 20 of 20
   * - mission_fast_cold
     - nand3_1 C falling, 0.45 ns, 0.09 pF
     - 64.0
     - 65.5 (60.7 to 71.2)
     - +0.9%
     - yes
     - 20 of 20
   * - mission_fast_hot
     - nand3_1 C falling, 1.8 ns, 0.24 pF
     - 159.1
     - 157.4 (145.7 to 171.1)
     - +9.9%
     - yes
     - 20 of 20

So σG lies within 10% of the direct σ at all four corners, and G bounds the direct μ ± 3σ at every point of its table cells. At mission_slow_hot the nearest point lies 0.1% inside G (nand3_1 C falling at 1.8 ns and 0.24 pF, 1.1617 against 1.1628). At mission_fast_hot σG lies near the top of the 10%, because the study's μ there lay 17.4 ps under the draw's, 1.2 times the standard error of their difference.

Checks
~~~~~~

``tests/test_coverage_hand.py`` recomputes three ratios by hand, each for the first arc of its cell with a falling output at its worst point: the late ratio of nand3_1 at slow_hot and of inv_8 at slow_cold against slow_1p08V_125C, and the early ratio of nand3_1 at fast_cold against fast_1p32V_m40C. The second is the cold late case, which holds μ + 3σ of the cold start against the kit's 125 °C table. Each ratio comes from the sample delays and the four neighbouring table entries, and the stage must agree within 0.5% and pick the same worst point. The planted fault ``coverage_sense_swapped``, which compares μ − 3σ with the slow tables and μ + 3σ with the fast ones, fails it.

``tests/test_inversion_second.py`` guards the inversion itself with a plain ngspice deck of its own, not the product's template. The deck runs inv_8 falling at 0.174 ns and 0.108 pF, a grid point of its tables, on mos_ss at 1.08 V and at each slow case's Tj read straight from ``build/thermal.json``. The mission_slow_cold and mission_slow_hot cell_fall tables must each lie within 1% of the deck at their own temperature, and the deck's two ends must differ by more than 4%, so that a swapped pair would show. The deck gave 0.15212 ns cold against the table's 0.152076 ns, and 0.14236 ns hot against 0.142315 ns, both within 0.03%.

The planted fault ``slow_temperatures_swapped`` in ``signoff/ci.toml`` swaps the two slow cases' results where ``abvar/corners.py`` builds the corners. Its build, ``tests/faults/slow_corners_again.sh``, characterises inv_8 again at both slow corners and writes their Liberty, and the test then fails with "mission_slow_cold cell_fall of inv_8 at 0.174 ns, 0.108 pF is 0.14231 ns, the direct deck gives 0.15212 ns at -55.0 C".

AOCV derates
------------

The AOCV stage gives each chained cell a derate against logic depth at each mission corner, so that a path timed with the mission corner's Liberty also carries the local mismatch of its cells and the global spread that the corner's tables leave out. The derates come from Monte Carlo runs of 16-stage chains of one cell. They are played back in OpenSTA on chains of mixed cells and compared with the same chains in ngspice, and a corner that passes gets one file in the common AOCV table format. The two slow corners get late derates and the two fast corners early ones, as in Corner coverage above.

Chains
~~~~~~

A chain is 16 instances of one cell, each on the cell's first sensitising arc with its side inputs tied (A of nand3_1 with B and C high, A of buf_1). Each stage drives the next stage, one dummy input of the next stage's cell and the mission's wire load (5 fF in the reference profile). The last stage drives two dummies of its own cell, so it sees the same load as the others, and every dummy output is left open. The chain input is a full ramp with a slew of 0.0576 ns, one of the index slews, so the first stage sees a tabulated input. The delay to depth N runs from 50% of the chain input to 50% of stage N's output, at every depth from 1 to 16. The written tables keep depths 1, 2, 3, 4, 6, 8, 12 and 16, and the depths between them are measured so that the playback can check them.

Both input edges run in one transient (``abvar/decks/chain.sp``). The falling edge leaves once every stage has settled from the rising wave, which we estimate from the corner's own nldm tables with a margin of 1.25, three output transitions and a 50 ps pad, so the two waves travel down the chain together. The stop time follows the falling wave by the same rule. Every stage must sit within 1% of Vdd of its rail when the second wave starts to move its input and at the end, or the sample fails, so a window that proves too short fails instead of giving a delay. A seeded deck then measures its first point again on a transient cut short after it, and the sample fails unless the two delays are equal, as in the Monte Carlo sample decks. A delay that is not positive fails as well.

The chain decks step with the trapezoidal rule at ``trtol=1`` and a 49.85 ps maximum step, five times the nldm step. ``abvar levers --study chains`` runs the table chains of one case (slow_hot and 10 seeds by default) at this setting and at the nldm setting on the same seeds, and σN must agree within half the sigma check's bound (10% or 1 ps) at every cell, edge and depth. It also times each cell's chain deck and its start-up alone, and writes ``build/chain_lever_buf_1_nand3_1.json`` for CI's cells.

Each sample set takes seeds of its own at each corner from the sample plan (Monte Carlo above), except the global playback, which shares the global-and-local study's seeds:

.. list-table::
   :header-rows: 1

   * - set
     - chains
     - model section
     - seeds
   * - tables
     - one single-cell chain of each table cell
     - the corner's mismatch section (mos_ss_mismatch or mos_ff_mismatch)
     - the table chains' range of the corner
   * - local playback
     - the mixed chains
     - the corner's mismatch section
     - the mixed chains' range of the corner
   * - global playback
     - the mixed chains
     - the generated global-and-local section on the tt models, at the case's Vdd and Tj
     - the first seeds of the global-and-local study at the case
   * - nominal
     - every chain
     - the corner's own section (mos_ss or mos_ff)
     - none

The mixed chains are drawn from the table cells with a fixed numpy seed of 1000, which is no ngspice seed and lies outside the plan, and each holds every table cell at least once. The global playback decks get windows twice as long, because the global spread runs well past the mission corner's tables.

Derates
~~~~~~~

For each table cell, launch edge and depth, μN and σN are the sample mean and standard deviation of the chain's local delays and dN is the nominal chain's delay. The derate written for depth N is

    late(N) = G·(1 + s(N)·(μN + 3σN − dN)/dN),   early(N) = G·(1 + s(N)·(μN − 3σN − dN)/dN).

s(N) keeps single-cell tables from being optimistic on mixed paths (abvar architecture, AOCV derates). A path of N stages with stage sigmas σi needs a margin of 3·√(Σσi²), while tables from single-cell chains give it 3·Σσi/√N. s(N) is the largest ratio √N·√(Σσi²)/Σσi over every composition of N stages from the table cells, taken from each cell's single-stage σ, which is the root mean square of its depth-1 σ at the two launch edges. s(1) is 1. Since s(N) comes from the σ of whole sample sets, it does not pick the largest of several noisy chain ratios. As an example, cells with single-stage σ of 1.0 and 0.1 ps give s(16) = 1.7210, for 2 stages of the first and 14 of the second (4·√2.14/3.4), and ``tests/test_aocvtables.py`` holds the stage to that hand figure.

The rf_type of a cell's tables depends on its chain arc. A cell whose arc inverts (nand3_1) alternates rising and falling outputs along its chain, so its depth-N delay mixes both edges whichever edge is launched, and a table by launch edge would not describe an output edge. Such a cell gets one ``rise fall`` table holding the worse launch edge at each depth (the larger late derate or the smaller early one). A cell whose chain keeps its edge (buf_1) times only rising outputs when the chain is launched rising, so it gets a ``rise`` and a ``fall`` table by launch edge.

G comes from ``global_derates_by_cell`` in ``build/coverage.json`` (Corner coverage above), which gives each mission corner the global derate of every cell that the global-and-local study ran at its case, at least 1 at the slow corners and at most 1 at the fast ones. A corner's tables hold only the table cells that have such a derate, and G of the corner's file is the worst of theirs (the largest late, the smallest early). A G taken from a cell that a path does not hold can leave that path short (Design review findings, Review after the AOCV stage, row 24). A table cell without a global derate at the corner gets no table there, and the mixed chains that hold it are not played back there. Both stand in ``signoff/pending`` under ``abvar:aocv_cells:CORNER``, and the row must name every such cell and chain. G multiplies every depth alike, because global spread does not average out along a path. The stage stops when the field is missing or garbled, a derate lies on the wrong side of 1, a cell is unknown, or the worst of a corner's cells is not the corner's own ``global_derates`` entry. s(N) still comes from every chained cell, whether or not it has a table at the corner.

Each mission corner that passes the playback and has at least one table cell gets ``build/aocv/abvar_sg13g2_CORNER.aocv``. A header of ``#`` lines names the corner with its Vdd and Tj, the model section, the seeds and sample count, G, s(N) and the command, and each cell and rf_type then gets a table with ``object_type: lib_cell``, ``delay_type: cell``, ``derate_type`` late or early, ``path_type: clock data``, ``object_spec`` as library/cell and the eight depths. The mission_slow_hot file of the CI sample (``lib/abvar_sg13g2_mission_slow_hot.aocv``, from the CI run of ``tests/ci.sh`` on the clean clone of 02703e6) begins so:

.. code-block:: text

   # AOCV derates of mission_slow_hot (late), generated by abvar; do not edit
   # Corner: mission_slow_hot, Vdd 1.08 V, Tj 116.2 C
   # Section: mos_ss_mismatch (nominal mos_ss)
   # Seeds: 108000 to 108007, 8 samples a chain
   # Global derate G: 1.1628
   # s(N) at depths 1 2 3 4 6 8 12 16: 1.0000 1.0326 1.0346 1.0326 1.0346 1.0349 1.0346 1.0349
   # Chains: 16 stages, input slew 0.0576 ns, wire 5 fF
   # Command: abvar aocv --sample ci

   object_type: lib_cell
   rf_type: rise
   delay_type: cell
   derate_type: late
   path_type: clock data
   object_spec: abvar_sg13g2_mission_slow_hot/sg13g2_buf_1
   depth: 1 2 3 4 6 8 12 16
   table: 1.2055 1.2311 1.2277 1.2147 1.2031 1.1917 1.1860 1.1929

``abvar publish`` copies the files to ``lib/`` with the Liberty, and a ``[[rebuilt]]`` entry in ``signoff/ci.toml`` holds them to what CI has just built.

Playback
~~~~~~~~

OpenSTA does not read the AOCV format, so the playback applies the derates with ``set_timing_derate -cell_delay`` on every stage up to the depth being checked, with each stage's own cell factor for that depth. A cell with one ``rise fall`` table gets one factor, and buf_1 gets its rise factor with ``-rise`` and its fall factor with ``-fall``. OpenSTA 3.1.0 applies such a factor by the edge at the arc's input, which ``tests/test_chainsta.py`` shows on a hand sum, and since buf_1 keeps its edge that is also the edge its table was measured on.

The playback covers every depth from 1 to 16, although the file lists only eight. A reader of the AOCV format interpolates linearly in depth between the file's entries and takes the last entry past the last depth, and the playback applies the tables the same way (``aocvtables.at_depth``). For example, nand3_1's late table before G at mission_slow_hot holds 1.0537 at depth 4 and 1.0340 at depth 6, so depth 5 gets 1.0439. s(N) and the widening below are computed at the depth itself. Before this, the depths between the entries were never played back (Design review findings, Review after the AOCV stage, row 25).

Every figure is taken in the analysis that uses the table, max for late and min for early. These checks run at every mission corner, launch edge and depth, and a miss of any of them withholds the corner's file:

.. list-table::
   :header-rows: 1

   * - check
     - compares
     - passes when
   * - baseline removed
     - the tables before G on each mixed chain, against that chain's Monte Carlo on the corner's mismatch section
     - the derated over the plain arrival, times dN, lies within 10% of μN ± 3σN
   * - margin
     - the same
     - the margin the derates add (derated minus plain STA arrival) over the chain's own margin μN ± 3σN − dN lies within the two-sample bound, its top widened by s(N)/r
   * - self-playback
     - the tables before G of each cell on its own single-cell chain, the samples they came from
     - the derated over the plain arrival, times dN, lies within 1% of the design value below
   * - global
     - the written tables, G included, on each mixed chain, against the same chain on the global-and-local section
     - the derated arrival reaches μN + 3σN (late) or stays at or below μN − 3σN (early)
   * - POCV chain
     - σN predicted from the mission library's tables for the single-cell chain of each table cell that carries sigma tables at the corner, against that chain's Monte Carlo
     - the ratio lies within the two-sample bound

Two more figures are reported at every depth and gate nothing by themselves. The arrival check holds the derated arrival itself to μN ± 3σN within 10%, and the plain arrival is set against dN as a figure of the library. They differ from the checks above by the analysis's own baseline. OpenSTA's plain arrival differs from the nominal ngspice chain before any derate is applied, because NLDM times each stage as a ramp into a lumped load (Timed paths, Findings). On the CI mixed chain at mission_fast_cold the min analysis lies 4.1% (rising launch) and 4.7% (falling launch) under dN at depth 4. While the bottom of each capacitance range came from a state whose output cannot switch, it lay 12.5% under, and correct early tables then missed the arrival check (Design review findings, Review after the AOCV stage, row 23). Dividing the derated by the plain arrival of the same analysis takes that baseline out and leaves the derates. The library itself is held to ngspice by the timed paths. A corner whose arrival check misses stands in ``signoff/pending`` as ``abvar:aocv_arrival:CORNER`` with its worst figure, and its file is still written when the checks above pass.

The margin check sets two independent sample sets against each other, the table chains and the playback chain, so its ratio carries the sampling noise of both. Its bound is the two-sample bound on a ratio of σ, the square roots of the F distribution's quantiles with nA − 1 and nB − 1 degrees of freedom. r is the playback chain's own composition ratio over its first N stages, so s(N)/r is the pessimism that the tables give that chain by design, and only the top of the bound is widened by it. The bound is taken at a family-wise level of 1%, split evenly over every margin and POCV chain comparison of the run (launch edges, the 16 depths, chains and corners), because with fixed seeds a check that fails by chance fails on every run. Derates of 1.0 give a ratio of 0 and swapped early and late tables a negative one, so both fall below the bound at any sample count. The 10% bound of the baseline-removed check alone would let both through from depth 2 or 3 on (Design review findings, First round, row 3).

At 8 chain samples a side that bound runs from about 0.15 to 6.7 and lets a margin off by a factor of 2 through (Design review findings, Review after the AOCV stage, row 29). The self-playback covers that gap. It plays each cell's tables back on the very samples they came from, so it carries no sampling noise and can be held to 1%. Its design value is what correct tables give there, not μN ± 3σN itself. Before G, a table holds D(N) = 1 + s(N)·(μN ± 3σN − dN)/dN at a table depth, so on the cell's own chain the baseline-removed arrival must be dN·D(N) = dN + s(N)·(μN ± 3σN − dN). For a cell with one ``rise fall`` table, D(N) is the worse of the two launch edges at both edges, because that is what the table holds. Between table depths, D is interpolated linearly in depth like the tables. The check computes D(N) from the chain's samples apart from the code that writes the tables, so on correct tables it agrees to OpenSTA's single precision (a few parts in 10⁷). Against μN ± 3σN the check would not be exact. s(N) adds up to 0.25% in the CI run (nand3_1 at mission_slow_hot, depth 2), the edge of a ``rise fall`` table that is not the worse one is pessimistic by design, and between table depths the interpolation differs from the chain's own samples.

A corner whose baseline-removed, margin, self-playback, global or POCV chain check misses gets no AOCV file and must stand in ``signoff/pending`` as ``abvar:aocv:CORNER`` stating its worst figure. A table cell without a global derate at a corner stands as ``abvar:aocv_cells:CORNER`` (Derates above). ``abvar aocv`` fails when a row under any of the three prefixes is missing, states another figure, fails to name a cell or chain it stands for, or stands for a corner that has nothing to hold. It writes every figure to ``build/aocv.json`` and ``reports/aocv.md``, where each corner, mixed chain and launch edge gets one short table over the 16 depths.

The global check holds only the written tables, because G is meant to cover the global spread and would fail the margin check on the local chains (Design review findings, Review of the second round's changes, row 15). The excess of the derated arrival over its target is reported.

The POCV chain check predicts σN of a single-cell chain from the corner's library, with each stage looked up at the slew and load the nldm tables give it. A stage's own mismatch moves its delay and its output transition together, and the transition moves the next stage's delay by the next stage's slope to input slew, so stage i contributes

    c_i = sd_i + slope_(i+1)·st_i,   σN = √(Σ c_i²),

with sd_i and st_i the stage's delay and transition sigma and the slope read from the delay table across the slew interval that holds the stage's input slew. σN is held to the chain Monte Carlo with the two-sample bound above, at the local study's sample count against the chain's, at every depth. The report also gives OpenSTA's own σ_path = (POCV arrival − mean arrival)/3 and the ratio σN/σ_path at every depth, as a finding about OpenSTA, which adds the stage sigmas as independent and looks every stage up at its mean slew. The check runs at the corners whose library carries sigma tables for a chain cell, which in CI is nand3_1 at mission_slow_hot and mission_fast_cold.

``signoff/ci.toml`` plants four faults, each of which must make ``python3 -m abvar.cli aocv`` fail with "misses the AOCV playback":

.. list-table::
   :header-rows: 1

   * - fault
     - planted where
     - caught by
   * - ``aocv_unity``
     - every derate written as 1.0, where chain samples become derates
     - the margin check and the self-playback
   * - ``aocv_early_late_swapped``
     - the slow corners get early tables and the fast corners late ones, still multiplied by G, in the same place
     - the margin check and the self-playback
   * - ``aocv_half_sigma``
     - tables written with 1.5σ in place of 3σ, in the same place
     - the self-playback
   * - ``aocv_wrong_edge``
     - buf_1's rise table applied to falling stages and its fall table to rising ones, where the playback turns tables into factors
     - the self-playback

The message comes from a corner that passes clean and then misses without a pending row, so at least one corner must pass clean for the faults to show.

OpenSTA playback
~~~~~~~~~~~~~~~~

``abvar.chainsta`` times one chain with OpenSTA 3.1.0 in a single ``sta`` process. It writes the chain as a Verilog module with side pins tied and every dummy output on a wire of its own, and ``abvar/sta/chain.tcl`` puts the input ramp on ``in`` with ``set_input_transition`` and the wire on each of n1 to n16 with ``set_load``. Note that ``set_load`` on a net adds the wire to the load of the pin that drives it. Every arrival is read from ``report_checks -rise_from`` or ``-fall_from`` at 9 digits, and one report gives the arrival at every stage, so each depth's derates cost one report a launch edge. ``chainsta.run`` returns the plain and derated arrivals and the stage loads keyed by analysis or side, launch edge and depth. Any warning or error line, an unparsed line, a stage out of order and a time-out fail the run.

Our libraries carry ``rise_capacitance_range`` and ``fall_capacitance_range`` on every input pin, as the kit's do, over the states of the pin's arcs (Energy, capacitance and leakage). OpenSTA 3.1.0 loads each pin with the bottom of its range in the min analysis and the top in the max analysis, whatever the analysis type. On CI's cells each range is a single value, so the two analyses see the same loads. The margin the derates add (derated minus plain), the baseline-removed arrival and σ_path each stay within one analysis, so the range does not enter them, but a plain or derated arrival set against ngspice carries it. The run checks the two analyses stage by stage. Up to the first stage whose loads differ they must agree within 1e-6 ns, and from there on the max analysis must see at least the min analysis's load and arrive no earlier.

In POCV mode the script sets ``sta::set_pocv_mode normal`` before it reads anything, because switching later crashed 3.1.0. The mean arrival comes from the same process, by ``sta::set_pocv_quantile 0`` after the μ ± 3σ reports, and ``tests/test_chainsta.py`` holds it within 1e-6 ns of the scalar-mode arrival on 16 nand3_1 of the mission_slow_hot library. A chain cell without ``ocv_sigma_cell_rise`` or ``ocv_sigma_cell_fall`` on its chain arc fails the run by name before ``sta`` starts, because OpenSTA would time it with a sigma of 0 and say nothing.

``tests/test_chainsta.py`` also holds the plain arrivals to hand sums on ``tests/cases/chain_linear.lib``, the derated ones to the plain ones times their factors, the POCV margins to 3·√(Σσ²) and the range loads to ``tests/cases/chain_ranges.lib``, and feeds the parser garbled copies of a real report.

CI sample
~~~~~~~~~

CI chains buf_1 and nand3_1 at all four mission corners, with 8 samples a set (Sample plan above) and one mixed chain. abvar architecture (Budgets) planned inv_8 and nand3_1 at 50 samples, but ``abvar levers --study chains`` timed an inv_8 chain deck at 15.3 s against 5.8 s for nand3_1 and 4.7 s for buf_1, two decks sharing the machine (``reports/budget.md``, Chain decks). CI therefore chains buf_1 in place of inv_8, which also gives CI a cell whose chain keeps its edge. The full run is meant to chain every cell with 4 mixed chains and 200 samples, and it has not been run.

At 8 samples a side the margin check's bound is wide, 0.148 to 6.75 over the 192 comparisons of the run, so in CI it catches derates of 1.0 and swapped tables but not a margin that is off by a factor of a few, which is left to the self-playback. The two CI cells also have close single-stage σ, so s(N) stayed near 1 (below) and CI does not exercise a strongly mixed path. ``signoff/pending`` holds both differences under ``abvar:chains:ci_sample``.

Findings of the CI sample
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``abvar chains --sample ci`` and ``abvar aocv --sample ci`` in the CI run of ``tests/ci.sh`` on the clean clone of 02703e6 (``reports/budget.md``), whose 140 chain decks measured every depth in 460 s of ngspice on two workers. At mission_slow_hot the table chains took seeds 108000 to 108007, the playback chains 112000 to 112007 and the global playback the global-and-local study's first 8 at slow_hot (100000 to 100007), and each other corner took the next range of each set up (``reports/aocv.md`` lists them). The mixed chain was buf_1, nand3_1 ×4, buf_1 ×3, nand3_1 ×2, buf_1 ×5, nand3_1.

Every mission corner passed every check that withholds a file and got an AOCV file. G came from nand3_1 at every corner (Corner coverage, Findings), and s(N) stayed at or below 1.035, the largest at mission_slow_hot, where the single-stage σ of the two cells lay furthest apart:

.. list-table::
   :header-rows: 1

   * - corner
     - G
     - single-stage σ of buf_1 (ps)
     - single-stage σ of nand3_1 (ps)
     - largest s(N)
   * - mission_slow_hot
     - 1.1628
     - 2.14
     - 3.63
     - 1.035
   * - mission_slow_cold
     - 1.2829
     - 2.36
     - 2.39
     - 1.000
   * - mission_fast_cold
     - 0.7855
     - 1.43
     - 1.57
     - 1.001
   * - mission_fast_hot
     - 0.8074
     - 1.58
     - 2.01
     - 1.007

The playback figures over the 16 depths and both launch edges of the mixed chain were these:

.. list-table::
   :header-rows: 1

   * - corner
     - plain against dN
     - baseline removed
     - arrival
     - margin ratio
     - global excess
   * - mission_slow_hot (max)
     - −5.4 to +3.3%
     - −3.0 to +5.7%
     - −4.8 to +6.8%
     - 0.55 to 5.78
     - +21.3 to +40.7%
   * - mission_slow_cold (max)
     - −6.5 to +3.2%
     - −3.3 to +1.6%
     - −8.4 to +4.0%
     - 0.51 to 1.44
     - +31.1 to +57.0%
   * - mission_fast_cold (min)
     - −4.7 to +2.7%
     - −3.9 to +0.5%
     - −5.0 to +2.4%
     - 0.76 to 1.89
     - −27.7 to −11.5%
   * - mission_fast_hot (min)
     - −4.4 to +2.8%
     - −3.2 to +1.5%
     - −5.5 to +4.4%
     - 0.66 to 1.83
     - −32.4 to −24.5%

With the baseline taken out every corner lay within 10% at all 16 depths, the worst being +5.7% at mission_slow_hot (falling launch, depth 2). At the depths between the table's entries it lay within −2.9 to +1.6%. Every margin ratio lay inside its bound (CI sample above), whose top s(N)/r widened to at most 6.87. Every written table cleared the global-and-local μN ± 3σN of the 8 global chain samples, the late ones by 21.3% or more and the early ones by 11.5% or more. The self-playback erred by at most 4.2·10⁻⁷ (buf_1 at mission_fast_hot).

The arrival check passed at every corner and depth, its worst figures +6.8% at mission_slow_hot (depth 1, input falling, plain arrival +3.1%) and −8.4% at mission_slow_cold (depth 4, input falling, plain arrival −5.2%).

The POCV chain check passed at mission_slow_hot and mission_fast_cold at every depth, with the predicted σN between 0.64 and 1.44 times the chain's, inside a bound of 0.358 to 6.12 that is wide at 8 chain samples. The chain's σN was 0.80 to 2.07 times OpenSTA's σ_path over the 16 depths of both corners.

In the same run ``signoff run signoff/ci.toml`` applied all ten planted faults, and each was caught, the four AOCV faults by ``python3 -m abvar.cli aocv`` failing with "misses the AOCV playback". Which checks caught them was measured by applying each patch to a copy of the project at 33e33f2 with the build of the CI run on 7bc1698 and running ``python3 -m abvar.cli aocv`` there. Every fault withheld all four corners' files. The self-playback missed at every corner with each fault, by −8.2 to +10.2% for ``aocv_unity``, −14.4 to +21.8% for ``aocv_early_late_swapped``, −3.9 to +5.4% for ``aocv_half_sigma`` (48 to 60 of the 64 comparisons a corner) and −6.8 to +7.3% for ``aocv_wrong_edge`` (2 to 10 of the 64, all on buf_1). The margin check missed at all 32 comparisons of every corner for the first two and at none for the last two, which is the gap that the self-playback closes.

Every figure of the run is in the report that ``abvar aocv`` writes (``reports/aocv.md``), and the next run writes it again.

Timed paths
-----------

The paths stage checks that our libraries time whole paths as ngspice does, and that Yosys and OpenSTA take them as a flow would. ``abvar paths`` maps a small design onto each of the seven written libraries, times it with OpenSTA, writes SDF and reads it back, and then simulates the longest paths that a vector pair really switches, whole and at transistor level, at every corner. It also times two single-cell chains, whose every stage drives switching pins, against their nominal ngspice decks.

Design and mapping
~~~~~~~~~~~~~~~~~~

The design is ``abvar/synth/adder_parity.v``, a 5-bit ripple-carry adder with a parity tree over its sum and carry out (11 inputs, 7 outputs). abvar architecture (Playback of whole paths) names an 8-bit adder. We cut it to 5 bits because the 8-bit netlist of 217 cells took 59 and 67 s for its two decks at typ on two workers, and 14 decks would not fit the paths' three minutes. The 5-bit adder gives a sensitised path of 18 stages through all four sample cells. A 4-bit adder gave 17 stages while pin capacitance counted the Miller charge after the output's crossing. On the present libraries ABC buffers it with 7 buf_1 in place of 31, and ``abvar paths`` on 4803e28 found no sensitised path of 15 stages, the stage's floor.

``abvar/synth/map.tcl`` runs in ``yosys -c``. It first purges Yosys's Liberty cache and turns off its on-disk cache of merged SCL files, because a cached file would map a rewritten library of the same path by its old tables. It then reads the library with ``read_liberty -lib``, so that every cell's port directions are known and no instance output is left without a driver, runs ``synth -flatten`` and maps with ``abc -liberty`` and ``-constr``. The constraints give ABC a buf_1 driver on every input and 5 fF on every output with a 1000 ps target, so ABC buffers by the library's own delays, and that puts buf_1 in the netlist. ``check -assert`` ends the script. The mapped adder holds 9 buf_1, 37 inv_8, 8 nand3_1 and 50 nor2b_1 at every corner.

Any Yosys line that warns or fails stops the stage, except two that are expected of a four-cell library and a design without flip-flops:

- ``ABC: Warnings: genlib library reader cannot detect the AND2, NAND2, OR2, and NOR2 gate.`` ABC found no gate of those kinds in the library, which holds no two-input gate.
- ``ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").`` ABC's retiming step found no flip-flop.

OpenSTA and SDF
~~~~~~~~~~~~~~~

``abvar/sta/paths.tcl`` times the mapped netlist with the corner's library, a 0.06 ns input transition on every input and 5 fF on every output, the same at every corner. Each candidate path is reported with ``report_checks -rise_from`` or ``-fall_from`` its input, ``-through`` every input pin on it and ``-to`` its output, in the max and the min analysis, at 6 digits. The parser holds every point of the report to the candidate, pin by pin and edge by edge, and a missing, extra or unparsed path fails. The same script writes SDF with ``write_sdf -digits 4``, and a second ``sta`` process reads the netlist and the SDF and reports the same paths. Each stage delay must then agree within half a unit of the SDF's last digit (0.05 ps), and each arrival within that times the number of stages. Any OpenSTA warning or error fails either session.

Sensitised paths
~~~~~~~~~~~~~~~~

STA's worst path can be false, so the paths are searched by their vector pairs. ``abvar.pathsearch`` evaluates the mapped netlist's logic over every input vector. For each input it takes every pair of vectors that differ in that input alone and follows the nets that switch. A stage joins a path only when exactly one input of its instance lies in the fanout cone of the switching input and that input switches. The side inputs therefore do not depend on the switching input at all and hold still, where a side input in the cone can glitch even when its level is the same in both vectors. An earlier search that only asked for steady side levels picked a 23-stage path ending on ``parity``, and ngspice saw a net on it cross Vdd/2 three times at typ and at mission_slow_cold. Candidates rank longest first, then by the number of kinds of cell, then by the fewest switching nets, and the first three of each end edge are kept.

Each corner's best candidate for a rising and for a falling output is simulated in ngspice. The deck ``abvar/decks/paths.sp`` holds every instance of the mapped netlist on its extracted cell, so every stage sees its real fanout and side loads, and the same 5 fF on every output. The inputs sit at the first vector, and the switching input ramps to its second level over 0.1 ns (0.06 ns from 20 to 80%) at 0.02 ns. The transient runs 1.5 times STA's max arrival past the ramp, plus 0.2 ns, with the chain decks' step (trapezoidal, ``trtol=1``, 49.85 ps maximum step). ngspice writes the path's nets and side inputs with ``wrdata``. Every net on the path must cross Vdd/2 exactly once, each after the net before it, no side input may cross at all, and the output must end at the level of its edge. A refused pair is listed in the report, and the next candidate runs. A corner with no clean candidate left fails the stage by name, and so does a deck that does not converge. All seven corners solved their operating point without the node shunt (``rshunt``) that an earlier mapped netlist needed at mission_slow_cold, so the decks carry none.

The ngspice delay runs from the input's 50% crossing to the output's, and the STA arrival of the same path and edge must lie within 10% of it in both analyses. That is an accuracy gate, and ``abvar paths`` exits non-zero when an arrival misses, after writing its report. One path is run again at a quarter of the step, at fast_1p32V_m40C where the edges are fastest, and must agree within 0.5%.

Chains
~~~~~~

The adder's paths run mostly through inv_8 and nor2b_1, whose pins see light side loads. The stage therefore also times the single-cell chains of the AOCV stage (AOCV derates, Chains), 16 nand3_1 and 16 buf_1, in which every receiving pin switches its output. OpenSTA times each chain with ``abvar.chainsta`` on the corner's library, and ngspice runs its deck on the corner's nominal models. At the kit corners the paths stage runs these decks itself, with the first round of path decks. At the mission corners it reads the chains stage's own nominal decks from ``build/chains.json`` and refuses them when their wire load, input slew, step, supply, temperature or models differ from the corner's. The arrivals at depths 1, 4, 8 and 16, from both input edges and in both analyses, must lie within 10% of ngspice, as an accuracy gate like the adder's.

Hand checks
~~~~~~~~~~~

At every corner the stage sums the Liberty delays of the rising path's max analysis, each looked up at the input slew and load that STA reports for its stage, and holds the sum to STA's arrival within 2·10⁻⁶ ns a stage. The lookup is bilinear and extends the end interval past either end of an index, as OpenSTA does, because a stage behind inv_8 can ramp faster than the smallest slew of the tables. The stage with the largest delay is then held to its IOPATH in the SDF, the max value for the max analysis and the min value for the min analysis. ``tests/test_paths_hand.py`` repeats both checks at typ_1p20V_25C in both analyses and both edges, and the planted fault ``paths_table_edge_swapped``, which looks each stage up in the table of its input edge, fails it with "the tables sum to".

Findings
~~~~~~~~

The figures below come from the paths stage of CI on the clean clone of e6a551a (``reports/paths.md``), whose libraries are the committed ones under ``lib/``. Every corner picked the same path, cin to cout through 18 stages with all four cells on it, for both end edges, and ngspice refused no pair. Every arrival lay within 10%:

.. list-table::
   :header-rows: 1

   * - corner
     - rising output, max / min analysis
     - falling output, max / min analysis
   * - typ_1p20V_25C
     - −1.12% / −1.94%
     - −3.21% / −4.33%
   * - slow_1p08V_125C
     - −0.93% / −1.71%
     - −3.38% / −4.52%
   * - fast_1p32V_m40C
     - −0.73% / −1.53%
     - −2.58% / −3.89%
   * - mission_slow_hot
     - −0.93% / −1.71%
     - −3.40% / −4.51%
   * - mission_slow_cold
     - −1.46% / −2.07%
     - −4.38% / −5.27%
   * - mission_fast_cold
     - −0.67% / −1.45%
     - −2.62% / −3.95%
   * - mission_fast_hot
     - −1.61% / −2.32%
     - −3.05% / −4.42%

The two analyses now lie within 1.4 points of each other, because every pin's range is a single value and they differ only in the slews that OpenSTA keeps on a net. The finer step moved the rising path at fast_1p32V_m40C by +0.001%, and the hand checks agreed within 1.6·10⁻⁵ ns on the sums and within the SDF's printed digit on the IOPATHs.

On the chains both analyses give the same arrival, and every figure lay within 10%. The nand3_1 chain runs from +2.9 to +6.3% at depth 1 down to −5.8 to −8.1% at depth 16, the worst at mission_slow_cold, and the buf_1 chain from +4.1 to +6.6% at depth 1 to −4.2 to +0.9% at depth 16. The first stage is driven by the ideal ramp of the tables, and every later stage by the edge of a real stage, whose tail the receiving pins slow with the Miller charge they draw once they switch. NLDM takes that edge as a ramp of its 20 to 80% transition, and we take this to be why the later stages are timed early: the error falls from depth 1 to depth 4 and changes little after. A larger capacitance would move the two ends together, later at depth 1 and less early at depth 16.
