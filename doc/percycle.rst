=====================================
clatune per-cycle calculation
=====================================

1. Common-sample filter
=======================

The per-cycle calculation steps the filter half cycle by half cycle on the common-sample timing.
Every cell samples at the end of cycle N - 1, and every window ends with cycle N - 2 and starts as
many half cycles earlier as it is wide (2n for the input and feedback cells, the damping and
coupling widths from ``rtl/pulsegen_table.sv``). Each window delivers its cell's charge line less a
fixed window loss, and a window that opens as its cell's track ends loses more. Each cell takes
its position's held value and previous sample, and a cell that samples an integrator takes that
integrator's charge level plus its sample lead times the ramp rate of the frame's last windowed
half cycle. The output that the step fits read follows A2's level through a first-order lag.
Over one frame the filter is a linear map, so the calculation builds the exact frame matrix and
takes fc and Q from its dominant pole pair (``pole fc`` and ``pole Q`` below). It also writes step
records with ``trk``, which are fitted by the same fitter as the benches (``fc``, ``Q`` and the
dead time ``td``).

The table below holds every code of both ranges with the block figures of the model bench at the
typical corner (``doc/block_figures_typ.txt``) and the committed window table. It is the output
of this command, run from ``python/``::

    python3 -m clatune_meas.percycle table --figures ../doc/block_figures_typ.txt

.. code-block:: text

   signoff model bench at typ, outside git: charge line 0.03985 per cycle into A1 (Gm0 1.1226 mS) and 0.01847 into A2 (C2 189.91 pF), window loss 0.110 ns (0.117 ns into A2), 0.927 ns more as the track ends, sample lead 1.01 / 7.25 ns, sample gain and previous sample 0.9893 and 13.84 % on A1, 1.0054 and 9.33 % on A2, 0.9985 and 3.23 % at the input, lag 3.54 / 3.35 ns, A0 2956, C1 88.04 pF
   Gm0 1.123 mS, C1 88.0 pF, C2 189.9 pF, lag 3.54 / 3.35 ns, residual 13.84 %, loss 0.110 ns, sample gain 0.9893
     n   D   C | high fc kHz  ratio      Q  td ns | low fc kHz  ratio      Q   td ns |  pole fc pole Q
     2   4   5 |      193.7  0.969  0.759   43.3 |       24.2  0.969  0.759  368.2 |    193.7  0.759
     3   7   8 |      308.4  1.028  0.676   40.4 |       38.5  1.028  0.676  345.3 |    308.5  0.676
     4   8  10 |      401.7  1.004  0.785   39.5 |       50.2  1.004  0.785  338.1 |    402.1  0.785
     5  10  12 |      499.8  1.000  0.779   39.1 |       62.5  1.000  0.779  334.6 |    500.6  0.779
     6  12  14 |      600.4  1.001  0.780   38.8 |       75.1  1.001  0.780  332.6 |    602.0  0.779
     7  14  16 |      704.0  1.006  0.784   38.8 |       87.9  1.005  0.784  331.6 |    706.3  0.784
     8  17  17 |      796.3  0.995  0.698   39.6 |       99.4  0.994  0.699  336.5 |    801.5  0.697
     9  18  19 |      897.1  0.997  0.768   39.3 |      111.9  0.995  0.770  333.6 |    902.8  0.769
    10  20  20 |      986.1  0.986  0.749   39.7 |      122.9  0.983  0.752  336.1 |    995.1  0.750
    11  23  21 |     1090.2  0.991  0.687   40.4 |      135.6  0.986  0.691  340.2 |   1108.2  0.687
    12  24  23 |     1193.6  0.995  0.752   40.1 |      148.5  0.990  0.757  338.2 |   1211.8  0.755
    13  26  23 |     1267.7  0.975  0.711   40.8 |      157.3  0.968  0.718  341.5 |   1296.7  0.714
    14  28  24 |     1366.9  0.976  0.703   41.1 |      169.4  0.968  0.711  343.6 |   1408.0  0.706
    15  29  26 |     1457.9  0.972  0.755   40.8 |      181.8  0.969  0.781  339.0 |   1497.0  0.763

Both ranges share the equations per frame but one: the input and feedback windows at n = 15 in
the high range open as the track ends and lose the extra charge, while in the low range they open
112 cycles later. The step fits above read the two ranges 0.2 % apart at n = 15. The passband
fits of the model sweep, made with the earlier table (datasheet, section 7), read them 0.9 %
apart.
The corner behaviour is taken by the model bench at each corner (datasheet, section 7).
