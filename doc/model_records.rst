Model records
=============

These records come from the Python model of the macro at the typical process and 1.8 V. They are too long for CI. The transistor-level macro is run beside the model at a few temperatures as a check on it.

This file is written by ``make model-records`` (model/records.py) at commit 89639aee4aea. The model runs were ``signoff sim signoff/pga.toml model --corner typ --at temp=-40,-25,0,27,50,85,105,125 -j 2 --out build/model_records/model`` with MODEL_BLOCKS_ONLY=1, and the checks ``signoff sim signoff/pga.toml model --corner typ --at temp=-40,27,125 -j 2 --out build/model_records/check``.

The model
---------

The model predicts the macro from simulations of its blocks at the same corner, which the model bench makes
itself. The drawn core is simulated from its extraction.

=====================  ================================================  ==========================================
block                  simulation                                        parameters
=====================  ================================================  ==========================================
pga_bias, pga_dac      dc sweep of every code at three tail voltages,    tail current per code and tail voltage,
                       release from power-down                           bias line voltages, line settling time
pga_core               dc sweep and 10 MHz ac at six tail currents,      tail voltage, base current, pair ideality
                       collector injection, .noise at code 31,           and series resistance, collector load,
                       16 mismatch instances                             follower gain, rb + re, raw offset
pga_servo              ac with the collectors held in both modes,        transconductance, two time constants a
                       .noise, transient of 16 mismatch instances        mode, output admittance, noise current,
                       across the switch to normal mode                  own offset, filter and gate steps
=====================  ================================================  ==========================================

The gain is taken at 10 MHz. Each code sets a tail current I, where the DAC's current at the tail voltage meets
the pair's tail voltage at that current. Each half of the pair carries Ic = I/2 - Ib, and the differential gain is

    A = Af ZL / rin / (1 + T),    rin = n VT / Ic + rs,

where rin is the input resistance of a half from its 50 ohm share of the source to its collector current, ZL the
core's collector load in parallel with the servo's output admittance, Af the followers' gain into 1 pF, and T the
servo's loop gain at 10 MHz. The ideality n and the series resistance rs (the emitter resistance and the source
and base resistance over beta) are fitted to the core's gain at its six tail currents.

The output offset is (vraw + T0 vservo) / (1 + T0), with vraw the core's output offset without the servo,
vservo the servo's own input offset and T0 its loop gain at dc. The input noise at 10 MHz and code 63 sums the
pair (4kT (rb + re), collector and base shot noise), the loads (4kT / RL through rin), the servo's collector
noise current through rin, and the rest of the core (followers and common-mode loop). The core's .noise is
taken at the tail of code 31 rather than at code 63, where the model is compared with the transistors. rb + re is
fitted to the pair's own share of that noise, and the rest of the core's output noise is referred to the input
through the core's gain at code 63.

For wake-up the servo is a loop of two filter states, with time constants fitted to its transconductance up to
the loop's crossover in each mode. The filters start discharged when the bias lines have settled, and fast mode
acquires the raw offset until the sequencer's count of 32 cycles at 50 MHz ends. The switch to normal mode then
steps the first filter by the charge that its switches inject and the second by the step of the servo's current,
and normal mode runs until 1 us after release. The wake-up error is 3 sigma of that output over the mismatch
samples.

Gain over temperature
---------------------

The gain at 10 MHz in dB, normal mode, at each code and temperature (model).

====  ======  ======  ======  ======  ======  =======  =======  =======
code  -40 C   -25 C   0 C     27 C    50 C    85 C     105 C    125 C
====  ======  ======  ======  ======  ======  =======  =======  =======
0     -6.622  -7.132  -7.915  -8.683  -9.285  -10.129  -10.579  -11.012
1     -3.123  -3.632  -4.414  -5.180  -5.780  -6.619   -7.066   -7.493
2     -0.648  -1.156  -1.937  -2.701  -3.300  -4.134   -4.577   -5.000
3     1.270   0.762   -0.017  -0.780  -1.377  -2.208   -2.648   -3.068
4     2.837   2.330   1.551   0.789   0.193   -0.635   -1.074   -1.491
5     4.159   3.652   2.874   2.113   1.519   0.693    0.256    -0.159
6     5.303   4.797   4.020   3.260   2.667   1.842    1.407    0.993
7     6.311   5.806   5.030   4.271   3.678   2.855    2.421    2.009
8     7.212   6.707   5.932   5.173   4.582   3.760    3.327    2.917
9     8.026   7.521   6.747   5.990   5.399   4.579    4.147    3.738
10    8.768   8.264   7.491   6.734   6.144   5.325    4.894    4.486
11    9.449   8.946   8.174   7.418   6.829   6.011    5.581    5.174
12    10.080  9.578   8.806   8.051   7.462   6.646    6.217    5.811
13    10.666  10.164  9.394   8.640   8.051   7.237    6.808    6.403
14    11.214  10.713  9.943   9.190   8.602   7.788    7.360    6.956
15    11.728  11.227  10.458  9.706   9.119   8.306    7.879    7.475
16    12.212  11.712  10.944  10.192  9.606   8.794    8.368    7.965
17    12.670  12.170  11.402  10.652  10.066  9.255    8.829    8.427
18    13.103  12.604  11.837  11.087  10.502  9.692    9.267    8.866
19    13.515  13.016  12.250  11.501  10.917  10.108   9.683    9.282
20    13.907  13.409  12.644  11.895  11.312  10.504   10.079   9.679
21    14.281  13.784  13.020  12.272  11.689  10.881   10.458   10.059
22    14.639  14.142  13.379  12.632  12.049  11.243   10.820   10.421
23    14.982  14.486  13.723  12.977  12.395  11.589   11.167   10.769
24    15.311  14.816  14.054  13.308  12.727  11.922   11.500   11.102
25    15.628  15.132  14.371  13.626  13.046  12.242   11.820   11.423
26    15.932  15.438  14.677  13.933  13.353  12.550   12.129   11.732
27    16.226  15.732  14.972  14.228  13.649  12.847   12.426   12.030
28    16.509  16.015  15.257  14.514  13.935  13.133   12.713   12.318
29    16.782  16.290  15.532  14.789  14.211  13.410   12.991   12.596
30    17.047  16.555  15.797  15.056  14.478  13.678   13.259   12.865
31    17.303  16.811  16.055  15.314  14.737  13.938   13.519   13.125
32    17.551  17.060  16.305  15.565  14.987  14.189   13.771   13.378
33    17.792  17.302  16.547  15.807  15.231  14.433   14.016   13.623
34    18.026  17.536  16.782  16.043  15.467  14.671   14.253   13.861
35    18.253  17.763  17.010  16.272  15.697  14.901   14.484   14.092
36    18.474  17.985  17.232  16.495  15.920  15.125   14.708   14.317
37    18.689  18.200  17.448  16.712  16.137  15.343   14.927   14.536
38    18.898  18.410  17.659  16.923  16.349  15.555   15.140   14.749
39    19.101  18.614  17.864  17.129  16.555  15.762   15.347   14.957
40    19.300  18.813  18.064  17.329  16.756  15.964   15.549   15.159
41    19.494  19.007  18.259  17.525  16.953  16.161   15.747   15.357
42    19.683  19.197  18.449  17.716  17.144  16.353   15.939   15.550
43    19.867  19.382  18.635  17.903  17.331  16.541   16.127   15.739
44    20.048  19.563  18.817  18.085  17.514  16.725   16.311   15.923
45    20.224  19.740  18.994  18.263  17.693  16.904   16.491   16.103
46    20.396  19.913  19.168  18.438  17.868  17.079   16.667   16.279
47    20.565  20.082  19.338  18.608  18.039  17.251   16.839   16.452
48    20.730  20.247  19.504  18.775  18.206  17.419   17.008   16.621
49    20.892  20.410  19.667  18.939  18.370  17.584   17.173   16.786
50    21.050  20.568  19.827  19.099  18.531  17.746   17.335   16.948
51    21.205  20.724  19.983  19.256  18.689  17.904   17.493   17.107
52    21.357  20.877  20.136  19.410  18.843  18.059   17.649   17.263
53    21.506  21.026  20.287  19.561  18.994  18.211   17.801   17.416
54    21.652  21.173  20.434  19.709  19.143  18.360   17.951   17.566
55    21.796  21.317  20.579  19.855  19.289  18.507   18.098   17.713
56    21.937  21.458  20.721  19.997  19.432  18.651   18.242   17.858
57    22.075  21.597  20.861  20.138  19.573  18.792   18.384   18.000
58    22.211  21.733  20.998  20.275  19.711  18.931   18.523   18.139
59    22.344  21.867  21.132  20.411  19.847  19.067   18.660   18.277
60    22.475  21.999  21.265  20.544  19.980  19.201   18.794   18.411
61    22.604  22.128  21.395  20.674  20.112  19.333   18.926   18.544
62    22.731  22.256  21.523  20.803  20.241  19.463   19.056   18.674
63    22.855  22.381  21.649  20.930  20.368  19.591   19.184   18.803
====  ======  ======  ======  ======  ======  =======  =======  =======

Gain linearity
--------------

The gain is linear in code + 2 by design, so in dB it is a logarithm of the code and far from a straight line. The table gives the straight line that fits the dB gain best, the largest distance from it, and the largest deviation of the gain from a gain in proportion to code + 2, referred to code 63.

===============  ============  ===========  ==========  ======================  ===================================  =====================================
temperature (C)  code 63 (dB)  code 0 (dB)  range (dB)  fitted slope (dB/code)  largest distance from the line (dB)  largest deviation from proportion (%)
===============  ============  ===========  ==========  ======================  ===================================  =====================================
-40              22.855        -6.622       29.478      0.3406                  11.24                                9.14
-25              22.381        -7.132       29.513      0.3412                  11.24                                8.71
0                21.649        -7.915       29.563      0.3420                  11.24                                8.07
27               20.930        -8.683       29.612      0.3427                  11.25                                7.46
50               20.368        -9.285       29.653      0.3433                  11.25                                6.96
85               19.591        -10.129      29.719      0.3442                  11.27                                6.15
105              19.184        -10.579      29.763      0.3447                  11.28                                5.61
125              18.803        -11.012      29.814      0.3453                  11.30                                5.00
===============  ============  ===========  ==========  ======================  ===================================  =====================================

At 27 C, code by code:

====  =========  ======================  ===========================  =============================
code  gain (dB)  step to next code (dB)  distance from the line (dB)  deviation from proportion (%)
====  =========  ======================  ===========================  =============================
0     -8.683     3.503                   -11.25                       +7.46
1     -5.180     2.479                   -8.09                        +7.23
2     -2.701     1.921                   -5.95                        +6.98
3     -0.780     1.569                   -4.37                        +6.77
4     0.789      1.324                   -3.15                        +6.59
5     2.113      1.147                   -2.17                        +6.42
6     3.260      1.011                   -1.36                        +6.26
7     4.271      0.903                   -0.69                        +6.10
8     5.173      0.816                   -0.13                        +5.95
9     5.990      0.744                   +0.34                        +5.81
10    6.734      0.684                   +0.74                        +5.67
11    7.418      0.633                   +1.08                        +5.54
12    8.051      0.588                   +1.37                        +5.41
13    8.640      0.550                   +1.62                        +5.27
14    9.190      0.516                   +1.83                        +5.15
15    9.706      0.486                   +2.00                        +5.02
16    10.192     0.460                   +2.14                        +4.90
17    10.652     0.436                   +2.26                        +4.78
18    11.087     0.414                   +2.35                        +4.66
19    11.501     0.394                   +2.42                        +4.54
20    11.895     0.376                   +2.47                        +4.42
21    12.272     0.360                   +2.51                        +4.30
22    12.632     0.345                   +2.53                        +4.19
23    12.977     0.331                   +2.53                        +4.07
24    13.308     0.318                   +2.52                        +3.96
25    13.626     0.307                   +2.49                        +3.85
26    13.933     0.296                   +2.46                        +3.74
27    14.228     0.285                   +2.41                        +3.62
28    14.514     0.276                   +2.35                        +3.52
29    14.789     0.267                   +2.28                        +3.41
30    15.056     0.258                   +2.21                        +3.30
31    15.314     0.250                   +2.12                        +3.19
32    15.565     0.243                   +2.03                        +3.08
33    15.807     0.236                   +1.93                        +2.98
34    16.043     0.229                   +1.82                        +2.87
35    16.272     0.223                   +1.71                        +2.77
36    16.495     0.217                   +1.59                        +2.66
37    16.712     0.211                   +1.47                        +2.56
38    16.923     0.206                   +1.33                        +2.45
39    17.129     0.201                   +1.20                        +2.35
40    17.329     0.196                   +1.05                        +2.25
41    17.525     0.191                   +0.91                        +2.15
42    17.716     0.187                   +0.76                        +2.04
43    17.903     0.182                   +0.60                        +1.94
44    18.085     0.178                   +0.44                        +1.84
45    18.263     0.174                   +0.27                        +1.74
46    18.438     0.171                   +0.11                        +1.64
47    18.608     0.167                   -0.07                        +1.54
48    18.775     0.164                   -0.24                        +1.44
49    18.939     0.160                   -0.42                        +1.35
50    19.099     0.157                   -0.60                        +1.25
51    19.256     0.154                   -0.79                        +1.15
52    19.410     0.151                   -0.98                        +1.05
53    19.561     0.148                   -1.17                        +0.95
54    19.709     0.145                   -1.36                        +0.86
55    19.855     0.143                   -1.56                        +0.76
56    19.997     0.140                   -1.76                        +0.66
57    20.138     0.138                   -1.96                        +0.57
58    20.275     0.135                   -2.17                        +0.47
59    20.411     0.133                   -2.38                        +0.38
60    20.544     0.131                   -2.59                        +0.28
61    20.674     0.129                   -2.80                        +0.19
62    20.803     0.127                   -3.01                        +0.09
63    20.930                             -3.23                        +0.00
====  =========  ======================  ===========================  =============================

Model against transistors
-------------------------

Largest gain difference over the 64 codes between the model and the whole macro, and the noise and high-pass corner of both at code 63. The model's offset and wake-up error are 3 sigma over its mismatch samples. The transistors' own are the offset and wake rows of the signoff run.

===============  ===============  =======  =====================  ==========================  ==================  =======================  =================  ========================
temperature (C)  gain error (dB)  at code  model noise (nV/rtHz)  transistor noise (nV/rtHz)  model corner (kHz)  transistor corner (kHz)  model offset (mV)  model wake-up error (mV)
===============  ===============  =======  =====================  ==========================  ==================  =======================  =================  ========================
-40              0.028            63       1.443                  1.440                       96.3                96.5                     3.50               0.078
27               0.015            1        1.818                  1.816                       93.5                93.5                     3.90               0.061
125              0.061            0        2.381                  2.382                       90.6                90.5                     4.65               0.044
===============  ===============  =======  =====================  ==========================  ==================  =======================  =================  ========================
