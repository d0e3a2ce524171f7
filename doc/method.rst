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

Where a pin has several sensitising side states, the Liberty holds one ``when`` arc for each with its ``sdf_cond``, and the arc without ``when`` holds the point-by-point slowest of them.

The index grid starts from the kit's ranges. Slews run from 0.0186 to 2.5074 ns and loads from 1 fF to the kit's ``max_capacitance`` of the cell. ``abvar grid`` simulates the midpoint of every interval and compares it with bilinear interpolation of the tables. With the kit's seven slews the first slew interval was up to 11.5% (2.9 ps) off at its midpoint, and the kit's first load interval was off by more than 10% as well (that run still used looser transient settings than the final ones). So we added the slews 0.0378, 0.0576 and 1.8852 ns and loads at 0.4, 1, 2.5 and 4.5% of the largest load. A load that would land within 2 fF is left out. That gives 10 slews by 10 loads (11 for inv_8), and every midpoint then lay within 3.5% or 2 ps of interpolation (``reports/budget.md``).

Energy, capacitance and leakage
-------------------------------

Internal energy of an output edge is the charge drawn from VDD over its window times Vdd, less the leakage over the window and less the load's C·Vdd² when the output rises. Leakage over the window is the mean of the supply current at its start and end, where the cell sits in a steady state. This is the definition sign-off uses when it checks rise plus fall energy.

``fall_power`` can be negative, and is for inv_8 at short slews at every corner (−0.0069 pJ at typ, 0.0186 ns and 1 fF in ``lib/abvar_sg13g2_typ_1p20V_25C.lib``). When the input rises, the charge on the pmos gate capacitance flows back into VDD, and at short slews that is more than the short-circuit charge the edge draws. The falling input draws the same charge from VDD again, so it also sits in ``rise_power``, and over a full cycle it cancels. The hand check in ``tests/test_hand_checks.py`` runs the cell's eight pmos alone at that point, with source and bulk on VDD and drain on a separate source, and finds 6.1 fJ returned to VDD, 88% of the cell's −6.9 fJ. Leakage over the window plays no part: at slow_1p08V_125C inv_8 leaks at most 3.8 nW, under 0.0001 pJ over the longest window.

The kit's tables are positive at the same point (0.0089 pJ fall, 0.0103 pJ rise), but their sum, 0.0192 pJ, is within 3% of ours (0.0197 pJ). The kit's characteriser splits this charge between the edges in a way we have not reproduced. We keep the supply charge as measured, because a power tool multiplies each table by its own edge rate and the two rates are equal for any net that toggles, so the total is unchanged.

Pin capacitance is the charge through the input source over the rising and the falling ramp, divided by Vdd, with the output loaded by 13% of the largest load and the input at a 0.174 ns slew. It is measured in every state of the other inputs, and the Liberty gives the mean and the range.

Leakage is the power delivered by every source in each input state at DC. Each ``leakage_power`` group has its ``when`` over the inputs alone (``A&B&!C``), as the kit writes them, and ``cell_leakage_power`` is the mean over the states.

Threshold voltage
-----------------

The vth stage sweeps |Vgs| on one ``sg13_lv_nmos`` and one ``sg13_lv_pmos`` (W 1 µm, L 0.13 µm) at |Vds| = 50 mV and takes Vth as the |Vgs| where |Id| reaches 100 nA·W/L, interpolating log|Id| between sweep points. k is the negative slope of a straight line through Vth from −60 to 160 °C, so it is positive because Vth falls with temperature. Rows below −40 °C are outside the range the kit's cards were fitted on and are marked extrapolated.
