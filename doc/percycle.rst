=====================================
clatune per-cycle calculation
=====================================

1. Ideal filter at every code
=============================

The per-cycle calculation steps the ideal filter cycle by cycle: each cell samples its input at
the end of its track cycle and delivers a constant current over its window, each integrator
output follows its ideal value through a first-order lag, and each new sample keeps a residual
of the previous one. Its step responses are fitted by the same fitter as the benches. The table
below holds fc, fc against n x 100 kHz (or n x 12.5 kHz in the low range), Q and the fitted dead
time for every code with the first cut's values.

The table is generated. It is the output of this command, run from ``python/``::

    python3 -m clatune_meas.percycle table --c1 90 --c2 138 --gm0 1.14 --lag 3.4

.. code-block:: text

   high range: D track 15 on from 0, F track 4 on from 5, C track 11 on from 12
   low range: D track 127 on from 0, F track 4 on from 5, C track 11 on from 12
   Gm0 1.140 mS, C1 90.0 pF, C2 138.0 pF, lag 3.4 ns, track residual 3 %
     n | high fc kHz ratio      Q   td ns |  low fc kHz ratio      Q   td ns
     2 |     208.0  1.0399  0.793    -2.4 |      26.0  1.0400  0.793  -326.0
     3 |     315.5  1.0518  0.786    -0.6 |      39.5  1.0521  0.786  -320.3
     4 |     425.5  1.0639  0.778     1.5 |      53.2  1.0646  0.778  -312.4
     5 |     537.6  1.0752  0.771     3.9 |      67.3  1.0766  0.770  -300.8
     6 |     650.1  1.0835  0.764     7.2 |      81.4  1.0859  0.762  -282.1
     7 |     757.6  1.0823  0.758    12.1 |      95.1  1.0865  0.754  -248.8
     8 |     857.4  1.0718  0.755    17.7 |     107.9  1.0785  0.744  -208.9
     9 |     954.0  1.0600  0.760    22.3 |     120.5  1.0708  0.732  -177.3
    10 |    1049.2  1.0492  0.779    26.3 |     133.0  1.0644  0.720  -150.8
    11 |    1152.0  1.0473  0.817    30.5 |     145.9  1.0613  0.710  -127.0
    12 |    1266.8  1.0557  0.893    35.1 |     160.1  1.0671  0.711  -102.5
    13 |    1383.5  1.0642  1.004    39.4 |     175.6  1.0804  0.723   -78.3
    14 |    1494.7  1.0677  1.142    43.0 |     191.4  1.0935  0.736   -57.5
    15 |    1603.4  1.0689  1.304    46.3 |     207.5  1.1068  0.750   -38.9

Q stays within 0.71 to 0.79 in the low range, where each window is short against its 400 ns
frame, but rises from n = 11 in the high range to 1.30 at n = 15, because the windows of the F
and C groups run past the next sampling instants. The transistor-level step at n = 15 reads
1.56 at the typical corner. The ``bank`` command of the same module sizes a code-dependent
C1/C2 for the high-range codes 10 to 15 together with a revised schedule (``--config revised``).
At the plan's Gm0 of 1 mS, a 3.5 ns lag and a 3 % residual, that configuration gave Q from 0.649
to 0.760 over codes 2 to 15 of both ranges. The bank is not built.
