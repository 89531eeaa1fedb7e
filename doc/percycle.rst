=====================================
clatune per-cycle calculation
=====================================

1. Common-sample filter
=======================

The per-cycle calculation steps the ideal filter half cycle by half cycle on the common-sample
timing. Every cell samples at the end of cycle N - 1, and every window ends with cycle N - 2 and
starts as many half cycles earlier as it is wide (2n for the input and feedback cells, the damping
and coupling widths from ``rtl/pulsegen_table.sv``). Each integrator output follows its ideal
value through a first-order op-amp lag, and each new sample keeps a residual of the previous one.
Over one frame the filter is a linear map, so the calculation builds the exact frame matrix and
takes fc and Q from its dominant pole pair (``pole fc`` and ``pole Q`` below). It also writes step
records with ``trk``, which are fitted by the same fitter as the benches (``fc``, ``Q`` and the
dead time ``td``).

The calculation leaves out part of what the transistors add at the window edges and in the
damping, so it is fitted to the transistor steps at typical by an effective window loss and a
damping gain (``python3 -m clatune_meas.table --centre``), and the window table is computed from
the fitted calculation. The table below holds every code of both ranges at the measured operating
point (Gm0 from the cell bench, the lag from the opamp bench, the previous-sample residual from
the cell bench) with the fitted loss and gain. It is the output of this command, run from
``python/``::

    python3 -m clatune_meas.percycle table --gm0 1.1435 --lag 3.4 --residual 0.018 --loss 0.698 --damping-gain 1.0726

.. code-block:: text

   Gm0 1.143 mS, C1 84.0 pF, C2 192.0 pF, lag 3.40 ns, residual 1.80 %, loss 0.698 ns, damping gain 1.0726
     n   D   C | high fc kHz  ratio      Q  td ns | low fc kHz  ratio      Q   td ns |  pole fc pole Q
     2   4   5 |      185.2  0.926  0.718   53.0 |       23.2  0.926  0.718  446.2 |    185.3  0.718
     3   6   8 |      302.0  1.007  0.755   44.7 |       37.8  1.007  0.755  379.7 |    302.2  0.755
     4   8  10 |      401.1  1.003  0.734   41.1 |       50.1  1.003  0.734  350.6 |    401.4  0.734
     5  10  12 |      502.2  1.004  0.725   38.7 |       62.8  1.004  0.725  331.6 |    502.6  0.725
     6  12  14 |      605.6  1.009  0.721   37.1 |       75.7  1.009  0.721  319.0 |    605.9  0.721
     7  14  16 |      711.5  1.016  0.721   36.1 |       88.9  1.016  0.721  310.3 |    711.5  0.721
     8  16  17 |      797.1  0.996  0.693   35.6 |       99.6  0.996  0.693  307.1 |    796.8  0.693
     9  18  19 |      908.0  1.009  0.699   35.0 |      113.5  1.009  0.698  302.6 |    907.0  0.699
    10  20  20 |      998.0  0.998  0.679   34.9 |      124.8  0.999  0.678  301.6 |    996.4  0.679
    11  21  22 |     1103.3  1.003  0.738   34.3 |      138.1  1.004  0.737  297.6 |   1100.4  0.738
    12  23  23 |     1197.1  0.998  0.719   34.3 |      149.8  0.999  0.717  297.7 |   1192.9  0.719
    13  25  24 |     1293.6  0.995  0.702   34.4 |      162.0  0.997  0.700  298.6 |   1287.6  0.703
    14  27  25 |     1393.2  0.995  0.688   34.5 |      174.6  0.998  0.686  299.7 |   1384.8  0.689
    15  28  26 |     1477.5  0.985  0.717   34.3 |      185.4  0.989  0.713  299.3 |   1467.1  0.718

The poles give the same fc per frame in both ranges, so the range error from the poles is zero.
The fit reads the forward-Euler staircase once a frame and reads fc up to 0.7 % above the poles in
the high range and up to 1.1 % above them in the low range at this point.

2. Corner grid
==============

The grid below spans Gm0/C at -12 %, nominal and +14 %, the op-amp lag at 3.0, 4.1 and 5.2 ns and
the track residual at 0, 1 and 2 %, with the table above. Each entry gives the span over the nine
lag and residual points. Tracking is fc(n)/fc(15) against n/15 in the high range. The last table
sums up each Gm0/C row (every code means 4 to 14 for tracking and 4 to 15 of both ranges for Q).
It is the output of this command, run from ``python/``::

    python3 -m clatune_meas.percycle grid --gm0 1.1435 --loss 0.698 --damping-gain 1.0726

.. code-block:: text

   Gm0 1.143 mS, C1 84.0 pF, C2 192.0 pF, lag 3.0 to 5.2 ns, residual 0.0 to 2.0 %, loss 0.698 ns, damping gain 1.0726
   coupling half cycles 5 8 10 12 14 16 17 19 20 22 23 24 25 26
   damping half cycles  4 6 8 10 12 14 16 18 20 21 23 25 27 28

   Gm0/C -12 %
     n |       high fc kHz           ratio             Q         td ns |      low fc kHz           ratio             Q             td ns |    tracking %
     2 |    162.2 to 163.2  0.811 to 0.816 0.714 to 0.720  47.6 to 66.5 |    20.3 to 20.4  0.811 to 0.816 0.714 to 0.720    402.5 to 554.0 |              
     3 |    264.0 to 266.1  0.880 to 0.887 0.748 to 0.757  40.0 to 56.6 |    33.0 to 33.3  0.880 to 0.887 0.748 to 0.757    341.6 to 474.3 |              
     4 |    349.9 to 353.0  0.875 to 0.883 0.726 to 0.736  36.8 to 51.3 |    43.7 to 44.1  0.875 to 0.883 0.726 to 0.736    316.6 to 432.5 |  +3.1 to +3.9
     5 |    437.5 to 441.4  0.875 to 0.883 0.715 to 0.726  34.9 to 47.5 |    54.7 to 55.2  0.875 to 0.883 0.715 to 0.726    300.8 to 402.1 |  +3.1 to +3.9
     6 |    526.9 to 531.3  0.878 to 0.886 0.709 to 0.722  33.6 to 44.7 |    65.9 to 66.4  0.878 to 0.886 0.709 to 0.722    290.7 to 379.6 |  +3.5 to +4.2
     7 |    618.1 to 623.3  0.883 to 0.890 0.707 to 0.720  32.7 to 42.7 |    77.3 to 77.9  0.883 to 0.890 0.707 to 0.721    284.1 to 362.7 |  +4.0 to +4.8
     8 |    691.2 to 697.0  0.864 to 0.871 0.679 to 0.692  32.4 to 41.7 |    86.5 to 87.0  0.865 to 0.870 0.679 to 0.693    282.2 to 353.9 |  +1.8 to +2.6
     9 |    786.3 to 792.4  0.874 to 0.880 0.683 to 0.697  31.9 to 40.4 |    98.4 to 98.9  0.875 to 0.879 0.682 to 0.698    279.4 to 343.2 |  +2.9 to +3.6
    10 |    862.8 to 868.9  0.863 to 0.869 0.663 to 0.677  31.8 to 39.8 |  108.1 to 108.5  0.865 to 0.868 0.661 to 0.678    279.3 to 338.1 |  +1.7 to +2.3
    11 |    954.4 to 960.2  0.868 to 0.873 0.715 to 0.733  31.4 to 38.7 |  119.7 to 119.9  0.870 to 0.872 0.712 to 0.734    277.0 to 330.0 |  +2.2 to +2.8
    12 |  1033.9 to 1039.2  0.862 to 0.866 0.696 to 0.713  31.5 to 38.3 |  129.7 to 129.8  0.864 to 0.865 0.692 to 0.715    277.7 to 327.2 |  +1.5 to +1.9
    13 |  1115.6 to 1119.8  0.858 to 0.861 0.679 to 0.697  31.6 to 38.0 |  139.8 to 140.2  0.860 to 0.863 0.674 to 0.698    279.7 to 324.8 |  +1.1 to +1.4
    14 |  1199.6 to 1202.2  0.857 to 0.859 0.664 to 0.683  31.8 to 37.8 |  150.1 to 150.9  0.858 to 0.862 0.658 to 0.684    281.5 to 323.2 |  +1.0 to +1.1
    15 |  1273.1 to 1274.3  0.849 to 0.850 0.689 to 0.709  31.7 to 37.4 |  159.2 to 160.6  0.849 to 0.856 0.679 to 0.710    282.8 to 320.5 |              

   Gm0/C nominal
     n |       high fc kHz           ratio             Q         td ns |      low fc kHz           ratio             Q             td ns |    tracking %
     2 |    184.9 to 186.2  0.924 to 0.931 0.717 to 0.723  47.7 to 66.7 |    23.1 to 23.3  0.924 to 0.931 0.717 to 0.723    403.3 to 555.5 |              
     3 |    301.3 to 304.1  1.004 to 1.014 0.752 to 0.763  40.1 to 56.8 |    37.7 to 38.0  1.004 to 1.014 0.752 to 0.763    342.6 to 476.1 |              
     4 |    400.0 to 404.1  1.000 to 1.010 0.731 to 0.743  37.0 to 51.6 |    50.0 to 50.5  1.000 to 1.010 0.731 to 0.743    317.8 to 434.5 |  +1.3 to +2.7
     5 |    500.8 to 505.9  1.002 to 1.012 0.721 to 0.734  35.0 to 47.8 |    62.6 to 63.2  1.002 to 1.012 0.721 to 0.734    302.2 to 404.2 |  +1.5 to +2.9
     6 |    604.0 to 609.8  1.007 to 1.016 0.716 to 0.731  33.8 to 45.0 |    75.5 to 76.2  1.007 to 1.016 0.716 to 0.731    292.3 to 381.9 |  +2.0 to +3.3
     7 |    709.6 to 716.2  1.014 to 1.023 0.716 to 0.732  32.9 to 43.0 |    88.7 to 89.5  1.014 to 1.023 0.715 to 0.732    285.9 to 365.1 |  +2.7 to +4.0
     8 |    795.1 to 802.0  0.994 to 1.003 0.688 to 0.703  32.7 to 42.0 |   99.5 to 100.2  0.995 to 1.002 0.687 to 0.704    284.2 to 356.3 |  +0.7 to +1.9
     9 |    906.0 to 912.8  1.007 to 1.014 0.693 to 0.710  32.3 to 40.7 |  113.4 to 114.0  1.008 to 1.013 0.692 to 0.711    281.5 to 345.7 |  +2.0 to +3.1
    10 |   996.2 to 1002.4  0.996 to 1.002 0.673 to 0.690  32.2 to 40.0 |  124.7 to 125.2  0.998 to 1.001 0.671 to 0.691    281.7 to 340.7 |  +1.0 to +1.9
    11 |  1101.9 to 1107.1  1.002 to 1.006 0.730 to 0.752  31.8 to 39.0 |  138.0 to 138.3  1.004 to 1.006 0.727 to 0.754    279.1 to 332.4 |  +1.5 to +2.3
    12 |  1196.3 to 1199.9  0.997 to 1.000 0.710 to 0.733  31.9 to 38.6 |  149.8 to 150.0  0.999 to 1.000 0.707 to 0.734    280.2 to 329.6 |  +1.0 to +1.7
    13 |  1293.6 to 1295.0  0.995 to 0.996 0.693 to 0.716  32.1 to 38.3 |  161.7 to 162.4  0.995 to 0.999 0.689 to 0.717    282.4 to 327.3 |  +0.9 to +1.3
    14 |  1392.6 to 1394.5  0.995 to 0.996 0.678 to 0.702  32.3 to 38.1 |  173.9 to 175.2  0.994 to 1.001 0.674 to 0.703    284.5 to 325.8 |  +0.9 to +1.1
    15 |  1475.5 to 1480.2  0.984 to 0.987 0.706 to 0.733  32.2 to 37.7 |  184.3 to 186.4  0.983 to 0.994 0.699 to 0.734    285.5 to 322.8 |              

   Gm0/C +14 %
     n |       high fc kHz           ratio             Q         td ns |      low fc kHz           ratio             Q             td ns |    tracking %
     2 |    211.5 to 213.3  1.058 to 1.067 0.719 to 0.727  47.8 to 66.9 |    26.4 to 26.7  1.058 to 1.067 0.719 to 0.727    404.2 to 557.1 |              
     3 |    345.3 to 348.9  1.151 to 1.163 0.757 to 0.770  40.2 to 57.0 |    43.2 to 43.6  1.151 to 1.163 0.757 to 0.770    343.8 to 478.0 |              
     4 |    459.2 to 464.4  1.148 to 1.161 0.737 to 0.751  37.2 to 51.8 |    57.4 to 58.0  1.148 to 1.161 0.737 to 0.751    319.2 to 436.6 |  -0.6 to +1.5
     5 |    575.9 to 582.3  1.152 to 1.165 0.729 to 0.744  35.2 to 48.1 |    72.0 to 72.8  1.152 to 1.165 0.729 to 0.744    303.9 to 406.5 |  -0.2 to +1.9
     6 |    695.7 to 702.9  1.159 to 1.171 0.726 to 0.744  34.0 to 45.3 |    87.0 to 87.9  1.159 to 1.171 0.726 to 0.744    294.1 to 384.2 |  +0.4 to +2.5
     7 |    818.8 to 826.5  1.170 to 1.181 0.726 to 0.746  33.2 to 43.3 |  102.4 to 103.3  1.170 to 1.180 0.726 to 0.747    287.9 to 367.4 |  +1.3 to +3.3
     8 |    919.3 to 927.0  1.149 to 1.159 0.698 to 0.718  33.0 to 42.2 |  115.0 to 115.8  1.150 to 1.158 0.698 to 0.718    286.6 to 358.8 |  -0.5 to +1.4
     9 |  1049.6 to 1056.2  1.166 to 1.174 0.705 to 0.727  32.6 to 40.9 |  131.3 to 131.9  1.167 to 1.173 0.705 to 0.728    284.1 to 348.2 |  +1.0 to +2.7
    10 |  1156.9 to 1161.9  1.157 to 1.162 0.685 to 0.707  32.7 to 40.3 |  144.8 to 145.1  1.158 to 1.161 0.684 to 0.708    284.7 to 343.3 |  +0.2 to +1.6
    11 |  1279.0 to 1282.2  1.163 to 1.166 0.749 to 0.778  32.2 to 39.2 |  160.0 to 160.3  1.164 to 1.165 0.747 to 0.779    281.6 to 334.6 |  +0.7 to +1.9
    12 |  1390.9 to 1392.5  1.159 to 1.160 0.729 to 0.759  32.4 to 38.8 |  173.8 to 174.4  1.159 to 1.163 0.727 to 0.760    283.1 to 331.9 |  +0.5 to +1.4
    13 |  1504.1 to 1509.6  1.157 to 1.161 0.712 to 0.743  32.7 to 38.6 |  187.9 to 189.3  1.156 to 1.165 0.710 to 0.744    285.6 to 329.6 |  +0.6 to +1.2
    14 |  1620.0 to 1632.0  1.157 to 1.166 0.698 to 0.730  33.0 to 38.3 |  202.4 to 204.7  1.156 to 1.170 0.695 to 0.730    288.1 to 328.1 |  +1.0 to +1.2
    15 |  1714.9 to 1731.7  1.143 to 1.154 0.731 to 0.767  32.9 to 37.9 |  214.3 to 217.7  1.143 to 1.161 0.726 to 0.768    288.5 to 324.8 |              

      Gm0/C    fc8 kHz     track 4 %     track 8 %   track 4-14 %          Q8      Q 4-15       range %
      -12 % 691 to 697  +3.1 to +3.9  +1.8 to +2.6   +1.0 to +4.8 0.68 to 0.69 0.66 to 0.74  -0.1 to +0.9
    nominal 795 to 802  +1.3 to +2.7  +0.7 to +1.9   +0.7 to +4.0 0.69 to 0.70 0.67 to 0.75  -0.1 to +0.8
      +14 % 919 to 927  -0.6 to +1.5  -0.5 to +1.4   -0.6 to +3.3 0.70 to 0.72 0.68 to 0.78  -0.1 to +0.5

In the calculation tracking stays within -0.6 to +4.8 % over the grid and Q within 0.66 to 0.78.
The calculation is fitted at typical only. The transistor corners are the tuning and q rows of the
sign-off, which read the tracking of n = 4 and 8 (README, section 1).
