Capacitance against Magic
=========================

The capacitance bench solves every section of the fixed sample (tests/cases/capacitance_sample.toml) with the field solver and extracts the same lines in Magic at 100 um and 200 um. The error of a value is (anrc - Magic)/Magic, and each layer and corner has two gates, the median absolute error of Cc and that of Cg, each at most 10%. The sample holds met1 only so far: singles at 1, 2 and 4 times the minimum width (0.14 um) and pairs at those widths and 1, 2 and 4 times the minimum spacing (0.14 um).

met1 medians
------------

The figures below were made by ``target/release/anrc bench capacitance --corner C`` for C in tt, ss and ff at commit a5d1071. The worst balance over the sample was 1.0e-3 ppm and the worst asymmetry 7.9e-4 ppm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wire variant
     - Median \|error\| of Cc (9 pairs)
     - Median \|error\| of Cg (12 values)
     - Gates
   * - tt
     - ()
     - 8.40%
     - 4.72%
     - pass
   * - ss
     - (hrhc)
     - 15.21%
     - 2.87%
     - Cc misses
   * - ff
     - (lrlc)
     - 5.62%
     - 3.15%
     - pass

met1 misses its Cc gate at ss, so it is left out of the supported layers at every corner and stands in signoff/pending as ``miss:met1``. ``anrc cap`` refuses met1 sections with that reason unless it is given ``--allow-unsupported``, and the bench prints no median figure for met1 to signoff.

Where the error comes from
--------------------------

Magic's coupling is the sidewall rule, ``defaultsidewall`` over the spacing plus its offset, and it does not depend on the line width. The field solution's Cc grows with width, because part of the coupling runs through the dielectric above and below the two lines. The lateral permittivity of met1 is fitted at the minimum width, so the errors are smallest on the narrow pairs and largest on the wide ones. At ss the fitted lateral permittivity of met1 is 1.53, against 8.26 and 9.54 in the gaps below and above met1 (``target/release/anrc stack --corner ss``), so most of the coupling at the fit point runs through those gaps and the width dependence is strongest. The signed Cc errors at ss, in build/report/capacitance_ss.csv of the same run, run from +0.9% (0.14 um at 0.14 um) to +37.0% (0.56 um at 0.56 um).

In the CSV files of the same runs, the Cg of a single line is 11 to 16% low at the minimum width at every corner and within 6% at four times the minimum width. Magic adds a fixed perimeter term (``defaultperimeter``) per edge, which the field solution does not reproduce on narrow lines.

Lateral fits without a root
---------------------------

For three layer and variant pairs, no lateral permittivity between 1 and 10 reproduces the tech file's sidewall capacitance at the fit point. Each such layer takes the bound nearer to its target (met5 in both directions, as the Stack section closes it) and is refused by ``anrc cap`` and the bench at that corner, while the rest of the stack is used. ``anrc stack`` prints them.

.. list-table::
   :header-rows: 1

   * - Layer
     - Variant
     - Target Cc (aF/um)
     - Cc at 1 and at 10 (aF/um)
   * - met5
     - (hrhc)
     - 29.68
     - 45.42 and 90.56
   * - met5
     - (lrlc)
     - 20.38
     - 23.55 and 67.92
   * - li1
     - (lrlc)
     - 62.82
     - 26.84 and 61.49

These were printed by ``target/release/anrc stack`` at commit a5d1071.
