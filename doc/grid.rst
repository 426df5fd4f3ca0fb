.. ============================================================================
.. grid.rst  Access time over supply and temperature
.. ============================================================================

===========
Access grid
===========

The access bench (11 cycles, in which far and near words are read with every Q
bit toggling and solid words are read right after writes of their complement)
was run at the slow, typical and fast corners over 1.08, 1.2 and 1.32 V and
-40, 27 and 125 C, with the array supply vdda set equal to vdd. The runs were
made by ``python3 scripts/sweeps.py grid --workers 4``, with build/venv/bin
first on PATH, at commit 29cd839, from 2026-12-26 11:11 UTC to 2026-12-26
11:48 UTC, and took 8452 s of CPU time in all. Figures are from the schematic,
with the column simulated as extracted by Magic (capacitance only) in every
run.

1. Results
==========

The table below gives the access time from CLK to the slowest toggling Q bit,
the bits read wrong, the timed bits not valid before the next edge
(late_bits), the least and greatest bitline differential at sae over the 16
columns and the six reads, the delay from the replica detector's output to
sae, and the array supply that the bench saved. Every point is held to the
limits of the rows that these figures feed (tacc_ns <= 6, read_errors <= 0,
dv_at_sae_mv >= 170, dv_at_sae_mv <= 500, dv_at_sae_max_mv <= 500,
t_sae_after_detector_ns <= 0.15) and to the access budget of this revision
(tacc_ns <= 3.2, Forbit architecture, section 10.1, Sense timing set by the
replica), whichever corner the row names.

======  ======  =======  =======  ===========  =========  ============  ================  =======================  =======  =================================
Corner  VDD, V  Temp, C  tacc_ns  read_errors  late_bits  dv_at_sae_mv  dv_at_sae_max_mv  t_sae_after_detector_ns  VDDA, V  Result
======  ======  =======  =======  ===========  =========  ============  ================  =======================  =======  =================================
ss      1.08    -40      3.077    0            0          323.3         348.7             0.1286                   1.08     pass
ss      1.08    27       3.165    0            0          318.8         345.6             0.1294                   1.08     pass
ss      1.08    125      3.276    0            0          304.2         326.9             0.1301                   1.08     pass, over budget: tacc_ns <= 3.2
ss      1.2     -40      2.311    0            0          356.3         385               0.0969                   1.2      pass
ss      1.2     27       2.433    0            0          349.7         381.6             0.1001                   1.2      pass
ss      1.2     125      2.631    0            0          334.2         361.2             0.1047                   1.2      pass
ss      1.32    -40      1.847    0            0          386.9         417.7             0.0778                   1.32     pass
ss      1.32    27       1.992    0            0          382.9         412.7             0.0818                   1.32     pass
ss      1.32    125      2.194    0            0          365.3         391.5             0.0877                   1.32     pass
tt      1.08    -40      2.472    0            0          337.7         362.3             0.1056                   1.08     pass
tt      1.08    27       2.514    0            0          330.4         355.5             0.1061                   1.08     pass
tt      1.08    125      2.639    0            0          309           332.9             0.1071                   1.08     pass
tt      1.2     -40      1.918    0            0          371.6         399               0.0821                   1.2      pass
tt      1.2     27       2.015    0            0          364.4         392.6             0.0845                   1.2      pass
tt      1.2     125      2.172    0            0          342.7         367.9             0.0879                   1.2      pass
tt      1.32    -40      1.573    0            0          402.3         431.4             0.0673                   1.32     pass
tt      1.32    27       1.68     0            0          390.9         424.5             0.0704                   1.32     pass
tt      1.32    125      1.855    0            0          371.8         398.6             0.075                    1.32     pass
ff      1.08    -40      1.973    0            0          347.1         370.3             0.0866                   1.08     pass
ff      1.08    27       2.036    0            0          338.4         360.2             0.0869                   1.08     pass
ff      1.08    125      2.152    0            0          312.5         333.7             0.0886                   1.08     pass
ff      1.2     -40      1.582    0            0          381.5         407.7             0.0693                   1.2      pass
ff      1.2     27       1.666    0            0          370.6         395.3             0.0709                   1.2      pass
ff      1.2     125      1.81     0            0          338.9         366.8             0.0742                   1.2      pass
ff      1.32    -40      1.325    0            0          411           438               0.0578                   1.32     pass
ff      1.32    27       1.415    0            0          396.3         427               0.0602                   1.32     pass
ff      1.32    125      1.565    0            0          368.4         394.4             0.0641                   1.32     pass
======  ======  =======  =======  ===========  =========  ============  ================  =======================  =======  =================================

2. Commands
===========

Each case was made by the command below, from the project's root.

========================  ======  ===============================================================================================================================================================
Run                       CPU, s  Command
========================  ======  ===============================================================================================================================================================
``access_ss_1.08v_-40c``  302     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.08v_-40c``
``access_ss_1.08v_27c``   302     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=27 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.08v_27c``
``access_ss_1.08v_125c``  306     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.08v_125c``
``access_ss_1.2v_-40c``   311     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.2 --at temp=-40 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.2v_-40c``
``access_ss_1.2v_27c``    303     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.2 --at temp=27 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.2v_27c``
``access_ss_1.2v_125c``   287     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.2 --at temp=125 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.2v_125c``
``access_ss_1.32v_-40c``  293     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.32 --at temp=-40 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.32v_-40c``
``access_ss_1.32v_27c``   289     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.32 --at temp=27 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.32v_27c``
``access_ss_1.32v_125c``  322     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.32 --at temp=125 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.32v_125c``
``access_tt_1.08v_-40c``  321     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.08v_-40c``
``access_tt_1.08v_27c``   317     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.08 --at temp=27 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.08v_27c``
``access_tt_1.08v_125c``  297     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.08v_125c``
``access_tt_1.2v_-40c``   316     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.2 --at temp=-40 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.2v_-40c``
``access_tt_1.2v_27c``    322     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.2 --at temp=27 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.2v_27c``
``access_tt_1.2v_125c``   316     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.2 --at temp=125 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.2v_125c``
``access_tt_1.32v_-40c``  314     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.32 --at temp=-40 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.32v_-40c``
``access_tt_1.32v_27c``   339     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.32 --at temp=27 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.32v_27c``
``access_tt_1.32v_125c``  337     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.32 --at temp=125 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.32v_125c``
``access_ff_1.08v_-40c``  320     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.08v_-40c``
``access_ff_1.08v_27c``   325     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=27 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.08v_27c``
``access_ff_1.08v_125c``  287     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.08v_125c``
``access_ff_1.2v_-40c``   303     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.2 --at temp=-40 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.2v_-40c``
``access_ff_1.2v_27c``    308     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.2 --at temp=27 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.2v_27c``
``access_ff_1.2v_125c``   311     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.2 --at temp=125 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.2v_125c``
``access_ff_1.32v_-40c``  342     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.32 --at temp=-40 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.32v_-40c``
``access_ff_1.32v_27c``   330     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.32 --at temp=27 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.32v_27c``
``access_ff_1.32v_125c``  334     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.32 --at temp=125 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.32v_125c``
========================  ======  ===============================================================================================================================================================
