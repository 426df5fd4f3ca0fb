.. ============================================================================
.. grid.rst  Access time over supply and temperature
.. ============================================================================

===========
Access grid
===========

The access bench (two writes and four reads, far and near words) was run at
the slow, typical and fast corners over 1.08, 1.2 and 1.32 V and -40, 27 and
125 C, with the array supply vdda set equal to vdd. The runs were made by
``make grid`` and finished at commit ed6fc74 on 2026-12-25 19:31 UTC (working
tree with uncommitted changes in signoff/pending), and took 4353 s of CPU time
in all. Figures are from the schematic, with the column simulated as extracted
by Magic (capacitance only) in every run.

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
ss      1.08    -40      2.938    0            0          1.080    pass
ss      1.08    27       2.951    0            0          1.080    pass
ss      1.08    125      3.014    0            0          1.080    pass
ss      1.2     -40      2.182    0            0          1.200    pass
ss      1.2     27       2.271    0            0          1.200    pass
ss      1.2     125      2.401    0            0          1.200    pass
ss      1.32    -40      1.735    0            0          1.320    pass
ss      1.32    27       1.846    0            0          1.320    pass
ss      1.32    125      2.001    0            0          1.320    pass
tt      1.08    -40      2.328    0            0          1.080    pass
tt      1.08    27       2.356    0            0          1.080    pass
tt      1.08    125      2.436    0            0          1.080    pass
tt      1.2     -40      1.799    0            0          1.200    pass
tt      1.2     27       1.878    0            0          1.200    pass
tt      1.2     125      1.993    0            0          1.200    pass
tt      1.32    -40      1.471    0            0          1.320    pass
tt      1.32    27       1.554    0            0          1.320    pass
tt      1.32    125      1.704    0            0          1.320    pass
ff      1.08    -40      1.87     0            0          1.080    pass
ff      1.08    27       1.905    0            0          1.080    pass
ff      1.08    125      1.97     0            0          1.080    pass
ff      1.2     -40      1.484    0            0          1.200    pass
ff      1.2     27       1.549    0            0          1.200    pass
ff      1.2     125      1.672    0            0          1.200    pass
ff      1.32    -40      1.241    0            0          1.320    pass
ff      1.32    27       1.316    0            0          1.320    pass
ff      1.32    125      1.446    0            0          1.320    pass
======  ======  =======  =======  ===========  =========  =======  ======

2. Commands
===========

Each case was run by the command below, from the project's root.

========================  ======  ===============================================================================================================================================================
Run                       CPU, s  Command
========================  ======  ===============================================================================================================================================================
``access_ss_1.08v_-40c``  156     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.08v_-40c``
``access_ss_1.08v_27c``   144     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=27 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.08v_27c``
``access_ss_1.08v_125c``  151     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.08v_125c``
``access_ss_1.2v_-40c``   160     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.2 --at temp=-40 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.2v_-40c``
``access_ss_1.2v_27c``    155     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.2 --at temp=27 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.2v_27c``
``access_ss_1.2v_125c``   167     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.2 --at temp=125 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.2v_125c``
``access_ss_1.32v_-40c``  164     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.32 --at temp=-40 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.32v_-40c``
``access_ss_1.32v_27c``   158     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.32 --at temp=27 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.32v_27c``
``access_ss_1.32v_125c``  164     ``signoff sim signoff/forbit.toml access --corner ss --at vdd=1.32 --at temp=125 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ss_1.32v_125c``
``access_tt_1.08v_-40c``  161     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.08v_-40c``
``access_tt_1.08v_27c``   157     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.08 --at temp=27 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.08v_27c``
``access_tt_1.08v_125c``  160     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.08v_125c``
``access_tt_1.2v_-40c``   148     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.2 --at temp=-40 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.2v_-40c``
``access_tt_1.2v_27c``    165     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.2 --at temp=27 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.2v_27c``
``access_tt_1.2v_125c``   154     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.2 --at temp=125 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.2v_125c``
``access_tt_1.32v_-40c``  168     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.32 --at temp=-40 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.32v_-40c``
``access_tt_1.32v_27c``   172     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.32 --at temp=27 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.32v_27c``
``access_tt_1.32v_125c``  167     ``signoff sim signoff/forbit.toml access --corner tt --at vdd=1.32 --at temp=125 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_tt_1.32v_125c``
``access_ff_1.08v_-40c``  160     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=-40 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.08v_-40c``
``access_ff_1.08v_27c``   161     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=27 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.08v_27c``
``access_ff_1.08v_125c``  158     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.08 --at temp=125 --at vdda=1.08 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.08v_125c``
``access_ff_1.2v_-40c``   166     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.2 --at temp=-40 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.2v_-40c``
``access_ff_1.2v_27c``    159     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.2 --at temp=27 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.2v_27c``
``access_ff_1.2v_125c``   161     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.2 --at temp=125 --at vdda=1.2 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.2v_125c``
``access_ff_1.32v_-40c``  175     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.32 --at temp=-40 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.32v_-40c``
``access_ff_1.32v_27c``   170     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.32 --at temp=27 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.32v_27c``
``access_ff_1.32v_125c``  170     ``signoff sim signoff/forbit.toml access --corner ff --at vdd=1.32 --at temp=125 --at vdda=1.32 --samples 0 -j 1 --out build/sweeps/grid/access_ff_1.32v_125c``
========================  ======  ===============================================================================================================================================================
