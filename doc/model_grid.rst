.. ============================================================================
.. model_grid.rst  Model access time and error over supply and temperature
.. ============================================================================

==========
Model grid
==========

The model bench was run at the slow, typical and fast corners over 1.08, 1.14,
1.2, 1.26, 1.32 V and -40, 0, 27, 85, 125 C, with the array at the supply of
the periphery. At every point the bench simulates its blocks, evaluates the
model and checks it against a transient of the extracted column. The runs were
made by ``make model-grid`` at commit e9e3ba2, from 2026-12-26 00:21 UTC to
2026-12-26 00:32 UTC, and took 4023 s of CPU time in all. The figures are the
model's, with parameters from block simulations at the same point. The noise
term is an estimate from .noise, because ngspice has no periodic noise
analysis.

1. Results
==========

The table below gives the model's access time from CLK to Q, sense enable
after the word line, the bitline differential at sense enable, the model's
error against the extracted column, the sense offset and noise sigmas and the
read error probability per bit. Every point is held to the specification's 6
ns, 15% and 1e-9, and to the budgets of 3.5 ns, 8%, 170 mV and 1e-12 (Forbit
architecture, section 5, Budgets).

======  ======  =======  =========  ========  =====  =========  ===========  ==========  ==========  ======
Corner  VDD, V  Temp, C  access_ns  t_sae_ns  dv_mv  error_pct  sigma_os_mv  sigma_n_mv  p_error     Result
======  ======  =======  =========  ========  =====  =========  ===========  ==========  ==========  ======
ss      1.08    -40      2.933      0.8837    800    5.334      11.86        46.37       1.504e-30   pass
ss      1.08    0        2.976      0.8784    794.9  5.707      12.55        41.08       6.706e-35   pass
ss      1.08    27       3.002      0.876     789.1  5.769      12.97        37.6        3.705e-38   pass
ss      1.08    85       3.051      0.8718    772.1  5.717      13.58        30.61       4.251e-46   pass
ss      1.08    125      3.073      0.8678    756.6  5.639      14.05        27.06       3.661e-51   pass
ss      1.14    -40      2.526      0.7479    842.6  5.342      12.08        40.83       4.937e-40   pass
ss      1.14    0        2.583      0.7519    838.2  5.791      12.85        36.84       9.743e-45   pass
ss      1.14    27       2.622      0.755     832.4  5.905      13.26        34.33       5.039e-48   pass
ss      1.14    85       2.694      0.7607    813    5.771      14.11        29.36       3.467e-55   pass
ss      1.14    125      2.736      0.7642    797.9  5.824      14.57        26.01       1.071e-60   pass
ss      1.2     -40      2.217      0.6478    885.3  5.475      12.46        36.74       1.33e-50    pass
ss      1.2     0        2.285      0.6558    878.8  5.866      13.13        33.84       3.381e-55   pass
ss      1.2     27       2.329      0.6617    871.9  5.856      13.66        31.97       2.952e-58   pass
ss      1.2     85       2.416      0.6755    853.7  5.929      14.41        28.05       3.15e-65    pass
ss      1.2     125      2.469      0.6837    837.7  5.915      14.82        25.24       1.477e-70   pass
ss      1.26    -40      1.975      0.5716    926.9  5.683      12.84        33.89       1.367e-61   pass
ss      1.26    0        2.045      0.5821    919.2  6.033      13.49        31.7        6.569e-66   pass
ss      1.26    27       2.093      0.5905    912.9  6.039      13.95        30.25       7.123e-69   pass
ss      1.26    85       2.189      0.607     891.8  5.875      14.73        27.07       3.528e-75   pass
ss      1.26    125      2.25       0.6179    875.2  5.818      15.24        24.67       4.361e-80   pass
ss      1.32    -40      1.785      0.5119    968.9  6.035      12.99        31.88       8.04e-73    pass
ss      1.32    0        1.855      0.5246    959.6  6.132      13.65        30.15       9.433e-77   pass
ss      1.32    27       1.904      0.5335    951.2  6.123      14.28        28.99       4.104e-79   pass
ss      1.32    85       2.007      0.5533    931.2  6.089      15.03        25.97       9.641e-86   pass
ss      1.32    125      2.071      0.5659    914.5  6.058      15.6         24.27       1.841e-89   pass
tt      1.08    -40      2.363      0.6971    819.2  4.848      12.42        34.32       3.75e-44    pass
tt      1.08    0        2.384      0.6907    812.9  5.128      13.07        31.72       2.179e-48   pass
tt      1.08    27       2.401      0.6887    806.7  5.238      13.37        29.83       1.319e-51   pass
tt      1.08    85       2.442      0.6851    783.9  4.96       14.12        25.99       2.388e-58   pass
tt      1.08    125      2.468      0.6844    767.1  5.067      14.52        23.71       5.868e-63   pass
tt      1.14    -40      2.071      0.6038    863.2  5.04       12.65        31.52       4.916e-55   pass
tt      1.14    0        2.105      0.6034    855.4  5.083      13.3         29.67       3.438e-59   pass
tt      1.14    27       2.132      0.605     847.9  5.136      13.71        28.21       3.183e-62   pass
tt      1.14    85       2.192      0.6104    826.9  5.269      14.45        25.12       7.615e-69   pass
tt      1.14    125      2.232      0.6134    807.8  5.054      14.96        23.21       6.249e-73   pass
tt      1.2     -40      1.844      0.5324    908    5.286      13.01        29.57       1.24e-66    pass
tt      1.2     0        1.887      0.5362    898.7  5.242      13.61        28.19       1.426e-70   pass
tt      1.2     27       1.919      0.5401    890.6  5.306      14.06        27.04       2.272e-73   pass
tt      1.2     85       1.991      0.5492    866.8  5.234      14.83        24.49       2.502e-79   pass
tt      1.2     125      2.04       0.5567    848.7  5.231      15.4         22.51       1.038e-83   pass
tt      1.26    -40      1.663      0.4755    947.1  4.976      13.32        28.21       3.428e-78   pass
tt      1.26    0        1.71       0.4819    938.8  5.444      13.96        27.15       8.163e-82   pass
tt      1.26    27       1.747      0.4875    929.7  5.371      14.35        26.21       2.429e-84   pass
tt      1.26    85       1.827      0.5006    906.3  5.203      15.23        23.71       2.49e-90    pass
tt      1.26    125      1.883      0.5101    888.8  5.285      15.59        22.31       5.761e-94   pass
tt      1.32    -40      1.515      0.4313    989    5.33       13.72        27.28       1.057e-89   pass
tt      1.32    0        1.566      0.4401    980.3  5.611      14.08        26.42       3.39e-93    pass
tt      1.32    27       1.604      0.4458    970    5.366      14.53        25.62       2.223e-95   pass
tt      1.32    85       1.691      0.4611    947.3  5.515      15.39        23.44       7.326e-101  pass
tt      1.32    125      1.748      0.4704    925.3  5.216      15.86        22.2        1.688e-103  pass
ff      1.08    -40      1.893      0.5476    825.4  4.208      12.97        27.31       3.886e-59   pass
ff      1.08    0        1.913      0.5444    815.5  4.34       13.68        25.97       5.137e-63   pass
ff      1.08    27       1.933      0.5452    808.2  4.568      14.02        24.88       6.007e-66   pass
ff      1.08    85       1.98       0.5463    783.3  4.587      14.85        22.49       1.249e-71   pass
ff      1.08    125      2.016      0.5487    762.9  4.548      15.33        20.99       3.78e-75    pass
ff      1.14    -40      1.688      0.4835    868.3  4.344      13.29        26.04       5.818e-71   pass
ff      1.14    0        1.716      0.4842    856.8  4.485      14.03        25.03       1.592e-74   pass
ff      1.14    27       1.742      0.4867    848.3  4.665      14.41        24.15       3.549e-77   pass
ff      1.14    85       1.804      0.4939    824    4.838      15.21        22.14       1.859e-82   pass
ff      1.14    125      1.847      0.4981    800.7  4.474      15.74        20.53       7.087e-86   pass
ff      1.2     -40      1.522      0.4337    910.4  4.635      13.66        25.18       4.335e-83   pass
ff      1.2     0        1.559      0.4376    898.7  4.743      14.26        24.39       1.734e-86   pass
ff      1.2     27       1.587      0.4394    886.3  4.59       14.68        23.65       1.446e-88   pass
ff      1.2     85       1.658      0.4495    860.6  4.66       15.38        21.63       5.829e-94   pass
ff      1.2     125      1.709      0.4585    842.6  5.087      15.99        20.49       1.364e-96   pass
ff      1.26    -40      1.387      0.3915    946.9  4.455      13.9         24.63       4.875e-95   pass
ff      1.26    0        1.429      0.3981    936.6  4.71       14.52        23.97       4.759e-98   pass
ff      1.26    27       1.461      0.4021    924.8  4.63       14.92        23.33       6.587e-100  pass
ff      1.26    85       1.535      0.4147    900.3  4.908      15.69        21.54       1.012e-104  pass
ff      1.26    125      1.592      0.4245    881.4  5.199      16.37        20.52       1.252e-106  pass
ff      1.32    -40      1.276      0.3578    984.9  4.563      14.24        24.3        1.402e-106  pass
ff      1.32    0        1.323      0.3647    972.3  4.811      14.93        23.73       8.446e-109  pass
ff      1.32    27       1.35       0.3703    960.5  4.758      15.25        22.91       4.026e-111  pass
ff      1.32    85       1.434      0.3843    935.2  5.028      16.12        21.54       2.947e-114  pass
ff      1.32    125      1.491      0.3945    915    4.819      16.71        20.34       1.978e-116  pass
======  ======  =======  =========  ========  =====  =========  ===========  ==========  ==========  ======

2. Commands
===========

Each point was run by the command below, from the project's root.

=======================  ======  ====================================================================================================================================================
Run                      CPU, s  Command
=======================  ======  ====================================================================================================================================================
``model_ss_1.08v_-40c``  50      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.08v_-40c``
``model_ss_1.08v_0c``    51      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.08 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.08v_0c``
``model_ss_1.08v_27c``   53      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.08 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.08v_27c``
``model_ss_1.08v_85c``   55      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.08 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.08v_85c``
``model_ss_1.08v_125c``  59      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.08v_125c``
``model_ss_1.14v_-40c``  55      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.14 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.14v_-40c``
``model_ss_1.14v_0c``    52      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.14 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.14v_0c``
``model_ss_1.14v_27c``   50      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.14 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.14v_27c``
``model_ss_1.14v_85c``   53      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.14 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.14v_85c``
``model_ss_1.14v_125c``  60      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.14 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.14v_125c``
``model_ss_1.2v_-40c``   53      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.2 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.2v_-40c``
``model_ss_1.2v_0c``     57      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.2 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.2v_0c``
``model_ss_1.2v_27c``    59      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.2v_27c``
``model_ss_1.2v_85c``    57      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.2 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.2v_85c``
``model_ss_1.2v_125c``   59      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.2 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.2v_125c``
``model_ss_1.26v_-40c``  58      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.26 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.26v_-40c``
``model_ss_1.26v_0c``    53      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.26 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.26v_0c``
``model_ss_1.26v_27c``   57      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.26 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.26v_27c``
``model_ss_1.26v_85c``   58      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.26 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.26v_85c``
``model_ss_1.26v_125c``  52      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.26 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.26v_125c``
``model_ss_1.32v_-40c``  54      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.32v_-40c``
``model_ss_1.32v_0c``    58      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.32 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.32v_0c``
``model_ss_1.32v_27c``   56      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.32 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.32v_27c``
``model_ss_1.32v_85c``   57      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.32 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.32v_85c``
``model_ss_1.32v_125c``  53      ``signoff sim signoff/forbit.toml model --corner ss --at vdd=1.32 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ss_1.32v_125c``
``model_tt_1.08v_-40c``  57      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.08v_-40c``
``model_tt_1.08v_0c``    63      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.08 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.08v_0c``
``model_tt_1.08v_27c``   58      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.08 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.08v_27c``
``model_tt_1.08v_85c``   58      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.08 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.08v_85c``
``model_tt_1.08v_125c``  55      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.08v_125c``
``model_tt_1.14v_-40c``  61      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.14 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.14v_-40c``
``model_tt_1.14v_0c``    56      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.14 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.14v_0c``
``model_tt_1.14v_27c``   55      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.14 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.14v_27c``
``model_tt_1.14v_85c``   57      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.14 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.14v_85c``
``model_tt_1.14v_125c``  52      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.14 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.14v_125c``
``model_tt_1.2v_-40c``   57      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.2 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.2v_-40c``
``model_tt_1.2v_0c``     57      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.2 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.2v_0c``
``model_tt_1.2v_27c``    53      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.2v_27c``
``model_tt_1.2v_85c``    54      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.2 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.2v_85c``
``model_tt_1.2v_125c``   55      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.2 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.2v_125c``
``model_tt_1.26v_-40c``  61      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.26 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.26v_-40c``
``model_tt_1.26v_0c``    55      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.26 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.26v_0c``
``model_tt_1.26v_27c``   49      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.26 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.26v_27c``
``model_tt_1.26v_85c``   48      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.26 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.26v_85c``
``model_tt_1.26v_125c``  52      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.26 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.26v_125c``
``model_tt_1.32v_-40c``  54      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.32v_-40c``
``model_tt_1.32v_0c``    52      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.32 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.32v_0c``
``model_tt_1.32v_27c``   52      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.32 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.32v_27c``
``model_tt_1.32v_85c``   52      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.32 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.32v_85c``
``model_tt_1.32v_125c``  48      ``signoff sim signoff/forbit.toml model --corner tt --at vdd=1.32 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_tt_1.32v_125c``
``model_ff_1.08v_-40c``  54      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.08 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.08v_-40c``
``model_ff_1.08v_0c``    50      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.08 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.08v_0c``
``model_ff_1.08v_27c``   47      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.08 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.08v_27c``
``model_ff_1.08v_85c``   48      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.08 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.08v_85c``
``model_ff_1.08v_125c``  52      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.08 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.08v_125c``
``model_ff_1.14v_-40c``  52      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.14 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.14v_-40c``
``model_ff_1.14v_0c``    51      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.14 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.14v_0c``
``model_ff_1.14v_27c``   52      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.14 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.14v_27c``
``model_ff_1.14v_85c``   49      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.14 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.14v_85c``
``model_ff_1.14v_125c``  52      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.14 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.14v_125c``
``model_ff_1.2v_-40c``   49      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.2 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.2v_-40c``
``model_ff_1.2v_0c``     51      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.2 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.2v_0c``
``model_ff_1.2v_27c``    51      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.2v_27c``
``model_ff_1.2v_85c``    45      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.2 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.2v_85c``
``model_ff_1.2v_125c``   49      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.2 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.2v_125c``
``model_ff_1.26v_-40c``  58      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.26 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.26v_-40c``
``model_ff_1.26v_0c``    51      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.26 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.26v_0c``
``model_ff_1.26v_27c``   53      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.26 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.26v_27c``
``model_ff_1.26v_85c``   50      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.26 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.26v_85c``
``model_ff_1.26v_125c``  52      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.26 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.26v_125c``
``model_ff_1.32v_-40c``  53      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.32v_-40c``
``model_ff_1.32v_0c``    45      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.32 --at temp=0 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.32v_0c``
``model_ff_1.32v_27c``   53      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.32 --at temp=27 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.32v_27c``
``model_ff_1.32v_85c``   53      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.32 --at temp=85 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.32v_85c``
``model_ff_1.32v_125c``  53      ``signoff sim signoff/forbit.toml model --corner ff --at vdd=1.32 --at temp=125 --samples 0 -j 1 --out build/sweeps/model_grid/model_ff_1.32v_125c``
=======================  ======  ====================================================================================================================================================
