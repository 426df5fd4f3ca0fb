.. ============================================================================
.. grid.rst  Access time over supply and temperature
.. ============================================================================

===========
Access grid
===========

The access bench (two writes and four reads, far and near words) was run at
the slow, typical and fast corners over 1.08, 1.2 and 1.32 V and -40, 27 and
125 C, with the array supply vdda set equal to vdd. The runs were made by
``make grid`` from commit 762405a on 2026-12-25 20:13 UTC to commit 445a23e on
2026-12-25 20:40 UTC, and took 4743 s of CPU time in all. Figures are from the
schematic, with the column simulated as extracted by Magic (capacitance only)
in every run.

1. Results
==========

The table below gives the access time from CLK to the slowest toggling Q bit,
the bits read wrong and the timed bits not valid before the next edge
(late_bits), with the array supply that the bench saved. Every case is held to
the specification's 6 ns and to zero bits read wrong, and to the access budget
of 3.5 ns (Forbit architecture, section 5, Budgets).

======  ======  =======  =======  ===========  =========  =======  ======
Corner  VDD, V  Temp, C  tacc_ns  read_errors  late_bits  VDDA, V  Result
======  ======  =======  =======  ===========  =========  =======  ======
ss      1.08    -40      3.143    0            0          1.080    pass
ss      1.08    27       3.208    0            0          1.080    pass
ss      1.08    125      3.298    0            0          1.080    pass
ss      1.2     -40      2.328    0            0          1.200    pass
ss      1.2     27       2.461    0            0          1.200    pass
ss      1.2     125      2.654    0            0          1.200    pass
ss      1.32    -40      1.865    0            0          1.320    pass
ss      1.32    27       1.982    0            0          1.320    pass
ss      1.32    125      2.183    0            0          1.320    pass
tt      1.08    -40      2.523    0            0          1.080    pass
tt      1.08    27       2.569    0            0          1.080    pass
tt      1.08    125      2.653    0            0          1.080    pass
tt      1.2     -40      1.94     0            0          1.200    pass
tt      1.2     27       2.042    0            0          1.200    pass
tt      1.2     125      2.166    0            0          1.200    pass
tt      1.32    -40      1.59     0            0          1.320    pass
tt      1.32    27       1.687    0            0          1.320    pass
tt      1.32    125      1.874    0            0          1.320    pass
ff      1.08    -40      1.992    0            0          1.080    pass
ff      1.08    27       2.07     0            0          1.080    pass
ff      1.08    125      2.14     0            0          1.080    pass
ff      1.2     -40      1.605    0            0          1.200    pass
ff      1.2     27       1.682    0            0          1.200    pass
ff      1.2     125      1.82     0            0          1.200    pass
ff      1.32    -40      1.341    0            0          1.320    pass
ff      1.32    27       1.434    0            0          1.320    pass
ff      1.32    125      1.592    0            0          1.320    pass
======  ======  =======  =======  ===========  =========  =======  ======

2. Commands
===========

Each case was run by the command below, from the project's root.

========================  ======  ===============================================================================================================================================================
Run                       CPU, s  Command
========================  ======  ===============================================================================================================================================================
``access_ss_1.08v_-40c``  171     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.08v_-40c``
``access_ss_1.08v_27c``   166     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=27 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.08v_27c``
``access_ss_1.08v_125c``  174     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.08v_125c``
``access_ss_1.2v_-40c``   192     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.2 --at temp=-40 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.2v_-40c``
``access_ss_1.2v_27c``    193     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.2 --at temp=27 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.2v_27c``
``access_ss_1.2v_125c``   202     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.2 --at temp=125 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.2v_125c``
``access_ss_1.32v_-40c``  178     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.32 --at temp=-40 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.32v_-40c``
``access_ss_1.32v_27c``   161     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.32 --at temp=27 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.32v_27c``
``access_ss_1.32v_125c``  166     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.32 --at temp=125 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.32v_125c``
``access_tt_1.08v_-40c``  202     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.08v_-40c``
``access_tt_1.08v_27c``   191     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.08 --at temp=27 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.08v_27c``
``access_tt_1.08v_125c``  182     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.08v_125c``
``access_tt_1.2v_-40c``   180     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.2 --at temp=-40 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.2v_-40c``
``access_tt_1.2v_27c``    174     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.2 --at temp=27 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.2v_27c``
``access_tt_1.2v_125c``   174     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.2 --at temp=125 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.2v_125c``
``access_tt_1.32v_-40c``  174     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.32 --at temp=-40 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.32v_-40c``
``access_tt_1.32v_27c``   173     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.32 --at temp=27 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.32v_27c``
``access_tt_1.32v_125c``  172     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.32 --at temp=125 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.32v_125c``
``access_ff_1.08v_-40c``  165     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.08v_-40c``
``access_ff_1.08v_27c``   169     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=27 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.08v_27c``
``access_ff_1.08v_125c``  165     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.08v_125c``
``access_ff_1.2v_-40c``   174     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.2 --at temp=-40 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.2v_-40c``
``access_ff_1.2v_27c``    169     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.2 --at temp=27 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.2v_27c``
``access_ff_1.2v_125c``   168     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.2 --at temp=125 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.2v_125c``
``access_ff_1.32v_-40c``  170     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.32 --at temp=-40 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.32v_-40c``
``access_ff_1.32v_27c``   166     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.32 --at temp=27 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.32v_27c``
``access_ff_1.32v_125c``  174     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.32 --at temp=125 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.32v_125c``
========================  ======  ===============================================================================================================================================================
