Kit notes
=========

The lv MOS cards of the IHP SG13G2 kit are selected through sections of ``cornerMOSlv.lib``. Every section sets the corner parameters of ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with ``.param`` and then includes the model cards. How a section includes them decides which statistics a deck gets.

Statistical switches
--------------------

``abvar.sections.read_sections`` reads these sections from the installed kit.

.. list-table::
   :header-rows: 1

   * - sections
     - includes
     - statistics
   * - ``mos_tt``, ``mos_ss``, ``mos_ff``, ``mos_sf``, ``mos_fs``
     - ``sg13g2_moslv_mod.lib``
     - none (process corners)
   * - ``mos_tt_mismatch``, ``mos_ss_mismatch``, ``mos_ff_mismatch``, ``mos_sf_mismatch``, ``mos_fs_mismatch``
     - ``sg13g2_moslv_mismatch.lib``, then ``sg13g2_moslv_mod_mismatch.lib``
     - local, each device drawing its own delvto, factuo, w and l through ``agauss()`` on the instance
   * - ``mos_tt_stat``
     - ``sg13g2_moslv_stat.lib``, then ``sg13g2_moslv_mod.lib``
     - global, the process parameters drawn once a deck through ``gauss()`` in ``.param`` around the ``_norm`` values that the section sets

So mismatch is available at every process corner, but global statistics exist only at tt. There is no ``mos_ss_stat`` or ``mos_ff_stat``, and no section draws global and local variation together.

A Monte Carlo deck is seeded with ``.option seed = N`` in the netlist. Both kinds of draw happen while ngspice reads the netlist, so ``set rndseed`` in the ``.control`` block comes too late.

The pmos mobility line
----------------------

In the kit's statistical parameter file (``sg13g2_moslv_stat.lib``) the global pmos mobility is drawn with ``gauss(sg13g2_lv_pmos_muew_norm, 0.0235  num_sigmas)``. The comma before ``num_sigmas`` is missing. ngspice 45 reads the line without a warning and gives the nominal 1.052 for every seed, so the global pmos mobility spread (0.0235) is missing from the kit's Monte Carlo. The same line is used by our combined section below, because we report the defect and do not mend the kit.

``abvar.sections.kit_probe`` shows it. Its deck loads ``mos_tt_stat`` with one seed and prints the values that ngspice gives ``sg13g2_lv_nmos_muew`` and ``sg13g2_lv_pmos_muew``, for seeds 1000 to 1004, and once more with ``mos_tt`` for the nominal. The printout below was made by ``sections.kit_probe("build", workers=2)`` from the project root, followed by ``grep -H "muew = " build/runs/kit_probe/*/tt_27C/*/ngspice.log``::

    build/runs/kit_probe/mos_tt/tt_27C/seed_1000/ngspice.log:nmos_muew = 8.5000000000e-01
    build/runs/kit_probe/mos_tt/tt_27C/seed_1000/ngspice.log:pmos_muew = 1.0520000000e+00
    build/runs/kit_probe/mos_tt_stat/tt_27C/seed_1000/ngspice.log:nmos_muew = 7.8291539155e-01
    build/runs/kit_probe/mos_tt_stat/tt_27C/seed_1000/ngspice.log:pmos_muew = 1.0520000000e+00
    build/runs/kit_probe/mos_tt_stat/tt_27C/seed_1001/ngspice.log:nmos_muew = 8.9106665963e-01
    build/runs/kit_probe/mos_tt_stat/tt_27C/seed_1001/ngspice.log:pmos_muew = 1.0520000000e+00
    build/runs/kit_probe/mos_tt_stat/tt_27C/seed_1002/ngspice.log:nmos_muew = 8.4467247094e-01
    build/runs/kit_probe/mos_tt_stat/tt_27C/seed_1002/ngspice.log:pmos_muew = 1.0520000000e+00
    build/runs/kit_probe/mos_tt_stat/tt_27C/seed_1003/ngspice.log:nmos_muew = 8.7990174921e-01
    build/runs/kit_probe/mos_tt_stat/tt_27C/seed_1003/ngspice.log:pmos_muew = 1.0520000000e+00
    build/runs/kit_probe/mos_tt_stat/tt_27C/seed_1004/ngspice.log:nmos_muew = 8.8626766075e-01
    build/runs/kit_probe/mos_tt_stat/tt_27C/seed_1004/ngspice.log:pmos_muew = 1.0520000000e+00

The nmos value moves with the seed and the pmos value never does. ``tests/test_sections.py`` keeps this true against the installed kit, so a kit update that fixes the line will fail that test and this note must then be revised.

The combined section
--------------------

For global and local variation together, ``abvar.sections.global_local(build)`` writes ``build/models/global_local.lib`` at run time. It holds one section, ``mos_tt_global_local``, with every ``.param`` line of the kit's ``mos_tt_stat`` as the kit writes them, followed by ``.include`` lines with absolute paths to the stat file that ``mos_tt_stat`` includes and to the two files that ``mos_tt_mismatch`` includes. The plain model file of ``mos_tt_stat`` is left out, because the mismatch model file stands in for it. All file names are taken from the two sections' text, and the function stops with ``SectionError`` when the sections do not have this shape. Nothing of the kit is copied into the repository, and the generated file says in its first line that it must not be committed.

A deck uses it like a kit section::

    .option seed = 1000
    .lib "/path/to/build/models/global_local.lib" mos_tt_global_local

Composition check
-----------------

A check on the spread of a delay cannot tell whether the combined section carries both halves, because the local part is only a few percent of the variance. We therefore place two identical devices in one deck, each on its own drain source, and measure both drain currents in saturation (|Vgs| = |Vds| = 1.2 V, tt, 27 °C), for ``sg13_lv_nmos`` and for ``sg13_lv_pmos``. Global draws move both devices together, so the difference of the two currents sees only mismatch, while their mean sees the global draws and half the mismatch variance. ``abvar.sections.composition_check(build, seeds)`` runs this deck for every seed under three sections: the combined one, the kit's ``mos_tt_mismatch`` and the kit's ``mos_tt_stat``. For each device type it forms two ratios of sample variances:

* the difference under the combined section against the difference under ``mos_tt_mismatch``
* the mean under the combined section against the mean under ``mos_tt_stat``

Each ratio must lie inside the 99% interval of a ratio of two sample variances, the F distribution with n − 1 and n − 1 degrees of freedom for n seeds. The devices are 5 µm by 1 µm, large enough that the mismatch share of the mean's variance stays far below the 5% limit that the check also enforces. A section without its global half then leaves the mean almost without spread, and one without its mismatch half makes the difference exactly zero. The result goes to ``build/composition.json``, and a ratio outside its interval raises ``CompositionFailed`` with the ratio named.

The figures below come from ``sections.composition_check("build", range(1000, 1050), workers=2)``, the seeds CI ran the check on before each study took a range of its own (``abvar mc`` now runs it on the composition range of the sample plan). The interval is 0.473 to 2.113.

.. list-table::
   :header-rows: 1

   * - device
     - mean Id (µA)
     - difference spread, combined / mos_tt_mismatch (µA)
     - ratio
     - mean spread, combined / mos_tt_stat (µA)
     - ratio
     - mismatch share
   * - sg13_lv_nmos
     - 749.9
     - 4.926 / 4.778
     - 1.063
     - 53.68 / 53.53
     - 1.006
     - 0.20%
   * - sg13_lv_pmos
     - 135.1
     - 0.6547 / 0.5592
     - 1.371
     - 4.600 / 4.522
     - 1.035
     - 0.38%

Both ratios of both devices passed. Note that the mean ratio sits much closer to 1 than sampling noise would allow. For a given seed the combined section and ``mos_tt_stat`` draw the same global values, because the global draws come first in both, so the two means differ only by the mismatch part. The F interval, which assumes independent samples, is conservative for this ratio. The difference ratio sees different draws in the two sections, because in the combined section the global draws come first and move the mismatch draws along the random sequence. The broken copy without the stat half, whose draws start as in ``mos_tt_mismatch``, gave a difference ratio of exactly 1.

``tests/test_sections.py`` also makes two broken copies of the generated file and requires the check to fail on each. We ran ``composition_check`` on both copies, made by that file's ``broken_copy`` helper, over seeds 1000 to 1009, where the interval is 0.153 to 6.54. With the mismatch includes replaced by the plain model file, the difference ratio was 0 for both devices. With the stat include removed and the ``_norm`` parameters renamed to the plain ones, the mean ratio was 0.0016 (nmos) and 0.0041 (pmos). Each copy failed on those ratios alone, and its other ratio was exactly 1.
