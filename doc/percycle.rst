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

The table below holds every code of both ranges at the operating point of the first cut. It is the
output of this command, run from ``python/``::

    python3 -m clatune_meas.percycle table

.. code-block:: text

   Gm0 1.140 mS, C1 84.0 pF, C2 192.0 pF, lag 3.50 ns, residual 0.20 %
     n   D   C | high fc kHz  ratio      Q  td ns | low fc kHz  ratio      Q   td ns |  pole fc pole Q
     2   4   5 |      205.5  1.027  0.768   52.3 |       25.7  1.027  0.768  440.5 |    205.6  0.767
     3   6   7 |      301.2  1.004  0.749   45.5 |       37.6  1.004  0.749  385.6 |    301.4  0.749
     4   8   9 |      398.7  0.997  0.744   41.2 |       49.8  0.997  0.744  351.1 |    399.0  0.744
     5  10  11 |      498.2  0.996  0.744   38.3 |       62.3  0.996  0.744  328.6 |    498.4  0.744
     6  12  13 |      599.9  1.000  0.747   36.5 |       75.0  1.000  0.747  313.6 |    599.8  0.747
     7  14  15 |      703.7  1.005  0.753   35.2 |       88.0  1.005  0.753  303.3 |    703.2  0.753
     8  16  17 |      809.7  1.012  0.760   34.2 |      101.3  1.013  0.760  296.2 |    808.5  0.760
     9  18  18 |      894.6  0.994  0.738   33.9 |      111.9  0.995  0.737  293.9 |    892.6  0.738
    10  20  20 |     1005.2  1.005  0.749   33.3 |      125.8  1.006  0.748  290.0 |   1001.8  0.749
    11  22  21 |     1094.3  0.995  0.733   33.2 |      137.0  0.997  0.731  289.8 |   1089.2  0.733
    12  24  23 |     1209.8  1.008  0.747   32.9 |      151.5  1.010  0.745  287.6 |   1202.3  0.747
    13  26  24 |     1303.6  1.003  0.735   33.0 |      163.5  1.006  0.732  288.5 |   1293.4  0.735
    14  28  26 |     1424.2  1.017  0.751   32.8 |      178.7  1.021  0.747  287.6 |   1410.2  0.751
    15  30  27 |     1523.5  1.016  0.741   32.9 |      191.5  1.021  0.736  289.9 |   1505.1  0.741

The poles give the same fc per frame in both ranges, so the range error from the poles is zero.
The fit reads the forward-Euler staircase once a frame, and over the 6 us low-range window at
n = 15 (15 readings) it reads fc about 1.8 % above the poles at this operating point and about
4 % above them without lag. The high range, with 40 readings over its window, reads 1.2 % above.

2. Corner grid
==============

The grid below spans Gm0/C at -12 %, nominal and +14 %, the op-amp lag at 3.0, 4.1 and 5.2 ns and
the track residual at 0, 1 and 2 %, with the table above. Each entry gives the span over the nine
lag and residual points. Tracking is fc(n)/fc(15) against n/15 in the high range. The last table
sums up each Gm0/C row (every code means 4 to 14 for tracking and 4 to 15 of both ranges for Q).
It is the output of this command, run from ``python/``::

    python3 -m clatune_meas.percycle grid

.. code-block:: text

   Gm0 1.140 mS, C1 84.0 pF, C2 192.0 pF, lag 3.0 to 5.2 ns, residual 0.0 to 2.0 %
   coupling half cycles 5 7 9 11 13 15 17 18 20 21 23 24 26 27
   damping half cycles  4 6 8 10 12 14 16 18 20 22 24 26 28 30

   Gm0/C -12 %
     n |       high fc kHz           ratio             Q         td ns |      low fc kHz           ratio             Q             td ns |    tracking %
     2 |    179.9 to 181.1  0.900 to 0.906 0.762 to 0.770  47.6 to 66.6 |    22.5 to 22.6  0.900 to 0.906 0.762 to 0.770    402.8 to 554.6 |              
     3 |    263.3 to 265.5  0.878 to 0.885 0.743 to 0.752  41.5 to 58.5 |    32.9 to 33.2  0.878 to 0.885 0.743 to 0.752    353.5 to 489.6 |              
     4 |    348.1 to 351.1  0.870 to 0.878 0.736 to 0.747  37.8 to 52.7 |    43.5 to 43.9  0.870 to 0.878 0.736 to 0.747    324.0 to 443.2 |  -0.6 to +0.4
     5 |    434.5 to 438.2  0.869 to 0.876 0.734 to 0.747  35.5 to 48.5 |    54.3 to 54.8  0.869 to 0.876 0.734 to 0.747    305.6 to 409.6 |  -0.7 to +0.2
     6 |    522.7 to 526.8  0.871 to 0.878 0.736 to 0.750  34.0 to 45.4 |    65.3 to 65.8  0.871 to 0.878 0.736 to 0.750    293.7 to 384.9 |  -0.5 to +0.4
     7 |    612.4 to 617.2  0.875 to 0.882 0.739 to 0.755  32.9 to 43.2 |    76.6 to 77.1  0.875 to 0.881 0.739 to 0.756    285.9 to 366.3 |  -0.1 to +0.8
     8 |    703.9 to 709.1  0.880 to 0.886 0.745 to 0.761  32.2 to 41.5 |    88.1 to 88.6  0.881 to 0.886 0.744 to 0.762    280.7 to 352.3 |  +0.5 to +1.4
     9 |    776.6 to 782.0  0.863 to 0.869 0.722 to 0.739  31.9 to 40.6 |    97.2 to 97.6  0.864 to 0.868 0.721 to 0.740    279.7 to 344.8 |  -1.4 to -0.6
    10 |    871.7 to 876.9  0.872 to 0.877 0.731 to 0.749  31.5 to 39.5 |  109.2 to 109.5  0.874 to 0.876 0.729 to 0.751    277.0 to 335.9 |  -0.4 to +0.3
    11 |    947.5 to 952.3  0.861 to 0.866 0.715 to 0.733  31.5 to 38.9 |  118.8 to 118.9  0.864 to 0.865 0.711 to 0.735    277.8 to 331.3 |  -1.6 to -1.0
    12 |  1046.6 to 1050.4  0.872 to 0.875 0.726 to 0.746  31.3 to 38.1 |  131.2 to 131.3  0.874 to 0.875 0.722 to 0.747    276.5 to 325.6 |  -0.4 to +0.1
    13 |  1126.1 to 1128.8  0.866 to 0.868 0.713 to 0.733  31.4 to 37.8 |  141.0 to 141.5  0.867 to 0.871 0.707 to 0.734    278.2 to 322.9 |  -1.0 to -0.7
    14 |  1229.4 to 1230.0  0.878 to 0.879 0.725 to 0.748  31.3 to 37.2 |  153.7 to 154.6  0.878 to 0.883 0.719 to 0.749    278.1 to 319.0 |  +0.3 to +0.5
    15 |  1311.6 to 1313.1  0.874 to 0.875 0.715 to 0.739  31.5 to 37.0 |  163.9 to 165.6  0.874 to 0.883 0.706 to 0.739    281.2 to 317.8 |              

   Gm0/C nominal
     n |       high fc kHz           ratio             Q         td ns |      low fc kHz           ratio             Q             td ns |    tracking %
     2 |    205.1 to 206.7  1.026 to 1.033 0.766 to 0.774  47.7 to 66.8 |    25.6 to 25.8  1.026 to 1.033 0.766 to 0.774    403.6 to 556.1 |              
     3 |    300.6 to 303.4  1.002 to 1.011 0.747 to 0.758  41.6 to 58.7 |    37.6 to 37.9  1.002 to 1.011 0.747 to 0.758    354.5 to 491.4 |              
     4 |    397.9 to 401.8  0.995 to 1.004 0.741 to 0.754  37.9 to 52.9 |    49.7 to 50.2  0.995 to 1.004 0.741 to 0.754    325.2 to 445.2 |  -2.2 to -0.7
     5 |    497.3 to 502.0  0.995 to 1.004 0.741 to 0.756  35.6 to 48.7 |    62.2 to 62.8  0.995 to 1.004 0.741 to 0.756    306.9 to 411.7 |  -2.2 to -0.7
     6 |    598.9 to 604.1  0.998 to 1.007 0.744 to 0.761  34.2 to 45.6 |    74.9 to 75.5  0.998 to 1.007 0.744 to 0.761    295.2 to 387.0 |  -1.8 to -0.4
     7 |    702.6 to 708.5  1.004 to 1.012 0.749 to 0.768  33.1 to 43.4 |    87.9 to 88.5  1.004 to 1.012 0.749 to 0.769    287.5 to 368.4 |  -1.3 to +0.1
     8 |    808.6 to 814.7  1.011 to 1.018 0.757 to 0.777  32.4 to 41.7 |  101.1 to 101.8  1.011 to 1.018 0.756 to 0.778    282.3 to 354.4 |  -0.6 to +0.7
     9 |    893.6 to 899.4  0.993 to 0.999 0.734 to 0.755  32.2 to 40.8 |  111.8 to 112.3  0.994 to 0.998 0.733 to 0.756    281.5 to 346.9 |  -2.4 to -1.2
    10 |  1004.4 to 1009.3  1.004 to 1.009 0.745 to 0.768  31.9 to 39.7 |  125.8 to 126.0  1.006 to 1.008 0.744 to 0.769    279.0 to 338.0 |  -1.2 to -0.2
    11 |  1093.7 to 1097.5  0.994 to 0.998 0.729 to 0.752  31.9 to 39.1 |  137.0 to 137.1  0.996 to 0.997 0.727 to 0.754    279.9 to 333.5 |  -2.2 to -1.3
    12 |  1209.6 to 1211.3  1.008 to 1.009 0.743 to 0.769  31.7 to 38.3 |  151.3 to 151.6  1.009 to 1.011 0.740 to 0.770    278.7 to 327.6 |  -0.9 to -0.2
    13 |  1303.1 to 1304.0  1.002 to 1.003 0.730 to 0.757  31.9 to 38.0 |  162.8 to 163.7  1.002 to 1.007 0.726 to 0.758    280.5 to 325.0 |  -1.4 to -0.9
    14 |  1420.7 to 1425.3  1.015 to 1.018 0.746 to 0.776  31.8 to 37.4 |  177.5 to 179.0  1.014 to 1.023 0.741 to 0.776    280.4 to 320.9 |  +0.1 to +0.4
    15 |  1516.6 to 1525.4  1.011 to 1.017 0.736 to 0.767  32.0 to 37.2 |  189.6 to 192.0  1.011 to 1.024 0.729 to 0.767    283.6 to 319.6 |              

   Gm0/C +14 %
     n |       high fc kHz           ratio             Q         td ns |      low fc kHz           ratio             Q             td ns |    tracking %
     2 |    234.7 to 236.7  1.174 to 1.184 0.770 to 0.780  47.8 to 67.0 |    29.3 to 29.6  1.174 to 1.184 0.770 to 0.780    404.5 to 557.6 |              
     3 |    344.5 to 348.1  1.148 to 1.160 0.752 to 0.765  41.7 to 58.9 |    43.1 to 43.5  1.148 to 1.160 0.752 to 0.765    355.6 to 493.2 |              
     4 |    456.7 to 461.6  1.142 to 1.154 0.748 to 0.764  38.1 to 53.2 |    57.1 to 57.7  1.142 to 1.154 0.748 to 0.764    326.5 to 447.2 |  -3.9 to -1.6
     5 |    571.6 to 577.5  1.143 to 1.155 0.750 to 0.768  35.8 to 49.0 |    71.4 to 72.2  1.143 to 1.155 0.750 to 0.768    308.4 to 413.8 |  -3.8 to -1.5
     6 |    689.3 to 695.8  1.149 to 1.160 0.755 to 0.775  34.4 to 45.9 |    86.2 to 87.0  1.149 to 1.160 0.755 to 0.775    296.8 to 389.1 |  -3.3 to -1.1
     7 |    809.9 to 816.7  1.157 to 1.167 0.762 to 0.785  33.4 to 43.7 |  101.3 to 102.0  1.157 to 1.166 0.762 to 0.786    289.3 to 370.6 |  -2.6 to -0.5
     8 |    933.5 to 939.8  1.167 to 1.175 0.772 to 0.798  32.7 to 41.9 |  116.7 to 117.4  1.167 to 1.174 0.771 to 0.798    284.3 to 356.5 |  -1.8 to +0.2
     9 |  1033.6 to 1038.9  1.148 to 1.154 0.750 to 0.776  32.6 to 41.0 |  129.3 to 129.8  1.149 to 1.153 0.749 to 0.777    283.6 to 349.1 |  -3.3 to -1.6
    10 |  1163.4 to 1166.6  1.163 to 1.167 0.764 to 0.794  32.3 to 39.9 |  145.6 to 145.8  1.164 to 1.166 0.763 to 0.794    281.2 to 340.0 |  -2.1 to -0.5
    11 |  1269.2 to 1270.2  1.154 to 1.155 0.748 to 0.778  32.3 to 39.3 |  158.6 to 159.0  1.154 to 1.156 0.746 to 0.779    282.2 to 335.5 |  -2.9 to -1.6
    12 |  1402.2 to 1405.7  1.169 to 1.171 0.766 to 0.800  32.2 to 38.5 |  175.2 to 176.0  1.168 to 1.174 0.764 to 0.800    281.1 to 329.4 |  -1.4 to -0.4
    13 |  1510.3 to 1518.6  1.162 to 1.168 0.754 to 0.789  32.4 to 38.2 |  188.7 to 190.4  1.161 to 1.171 0.751 to 0.790    283.1 to 326.7 |  -1.7 to -1.0
    14 |  1646.6 to 1661.7  1.176 to 1.187 0.774 to 0.814  32.3 to 37.6 |  205.8 to 208.3  1.176 to 1.190 0.771 to 0.815    283.0 to 322.4 |  -0.1 to +0.3
    15 |  1759.4 to 1782.2  1.173 to 1.188 0.766 to 0.807  32.6 to 37.4 |  219.9 to 223.9  1.173 to 1.194 0.761 to 0.807    286.1 to 320.9 |              

      Gm0/C    fc8 kHz     track 4 %     track 8 %   track 4-14 %          Q8      Q 4-15       range %
      -12 % 704 to 709  -0.6 to +0.4  +0.5 to +1.4   -1.6 to +1.4 0.74 to 0.76 0.71 to 0.76  -0.0 to +0.9
    nominal 809 to 815  -2.2 to -0.7  -0.6 to +0.7   -2.4 to +0.7 0.76 to 0.78 0.73 to 0.78  -0.0 to +0.7
      +14 % 934 to 940  -3.9 to -1.6  -1.8 to +0.2   -3.9 to +0.3 0.77 to 0.80 0.75 to 0.81  -0.0 to +0.5

Tracking stays within -3.9 to +1.4 % over the grid. Q rises with the lag, because the table is
centred on 3.5 ns, and reaches 0.81 at n = 14 and 15 with +14 % Gm0/C and 5.2 ns.
