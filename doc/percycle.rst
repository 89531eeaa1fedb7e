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

   signoff model bench at typ, commit 21a4671 with uncommitted changes (none to the decks or the circuits): charge line 0.04146 per cycle into A1 (Gm0 1.1150 mS) and 0.01832 into A2 (C2 190.16 pF), window loss 0.125 ns (0.135 ns into A2), 0.959 ns more as the track ends, sample lead 1.08 / 8.07 ns, sample gain and previous sample 0.9864 and 14.60 % on A1, 1.0046 and 9.59 % on A2, 0.9984 and 3.19 % at the input, lag 3.10 / 2.84 ns, A0 2702, C1 84.04 pF
   Gm0 1.115 mS, C1 84.0 pF, C2 190.2 pF, lag 3.10 / 2.84 ns, residual 14.60 %, loss 0.125 ns, sample gain 0.9864
     n   D   C | high fc kHz  ratio      Q  td ns | low fc kHz  ratio      Q   td ns |  pole fc pole Q
     2   4   5 |      196.2  0.981  0.737   41.0 |       24.5  0.981  0.737  349.7 |    196.2  0.737
     3   6   7 |      290.4  0.968  0.719   40.0 |       36.3  0.968  0.719  342.2 |    290.5  0.718
     4   8  10 |      408.3  1.021  0.761   38.4 |       51.0  1.021  0.761  329.2 |    408.6  0.761
     5  10  12 |      508.7  1.017  0.755   38.3 |       63.6  1.017  0.755  328.5 |    509.6  0.755
     6  12  13 |      590.2  0.984  0.717   38.8 |       73.8  0.984  0.717  332.5 |    592.2  0.716
     7  14  15 |      696.6  0.995  0.722   39.0 |       87.0  0.994  0.723  332.4 |    699.7  0.722
     8  16  17 |      806.1  1.008  0.730   39.1 |      100.6  1.006  0.732  333.1 |    811.0  0.730
     9  18  18 |      895.9  0.995  0.709   39.7 |      111.7  0.993  0.711  336.0 |    904.1  0.709
    10  20  19 |      988.5  0.988  0.691   40.2 |      123.1  0.985  0.694  339.3 |   1001.7  0.691
    11  22  21 |     1107.2  1.007  0.706   40.3 |      137.7  1.002  0.711  339.4 |   1126.2  0.707
    12  24  22 |     1206.0  1.005  0.693   40.8 |      149.9  0.999  0.698  342.8 |   1234.9  0.694
    13  25  23 |     1289.7  0.992  0.727   40.9 |      160.0  0.985  0.734  341.7 |   1321.4  0.731
    14  27  24 |     1392.5  0.995  0.716   41.3 |      172.5  0.986  0.724  344.4 |   1438.4  0.721
    15  29  26 |     1506.9  1.005  0.722   41.5 |      187.6  1.000  0.750  342.9 |   1566.2  0.732

Both ranges share the equations per frame but one: the input and feedback windows at n = 15 in
the high range open as the track ends and lose the extra charge, while in the low range they open
112 cycles later. The step fits above read the two ranges 0.4 % apart at n = 15, and the
passband fits of the model sweep 0.9 % apart.
The corner behaviour is taken by the model bench at each corner (datasheet, section 7).
