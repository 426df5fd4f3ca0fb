.. ============================================================================
.. sense_noise.rst  Sense amplifier noise taken at the sensing phase
.. ============================================================================

===========================================
Sense amplifier noise at the sensing phase
===========================================

1. Failure
==========

The model's noise term came from .noise of the sense amplifier with sae high
and both inputs at the supply, so that the latch rested at its metastable
point. It gave 27.4 mV rms at tt, 27 C and 46.9 mV at ss, 1.08 V, -40 C,
larger than the offset sigma of 12 to 16 mV, and it fell from 46.9 to 27.6 mV
between -40 and 125 C at ss, the opposite of thermal noise. With it the model
gave a read error probability of 1.0e-8 per bit at ss, -40 C (design review
case R19).

2. Cause
========

At its trip point the cross-coupled latch is an amplifier with a loop gain of
about one, so the input-referred noise there is that of the loop, and its
temperature trend is the loop's. A read never rests there. When sae rises,
the latch nodes start at their reset level with the loop off, and the input
pair draws a differential current from them for about 100 ps before the latch
regenerates. The noise that decides a read is that of the pair in this input
phase, and it is set by the pair's transconductance.

3. Fix
======

The testbench (model_noise) now holds both latch nodes at the supply, their
level just after sae rises, so that the loop has no gain. The output of the
.noise analysis is the differential current that the pair draws from the two
nodes, read through the holding sources. ngspice has no periodic noise
analysis, so the figure remains an estimate from one operating point of a
clocked circuit.

Both bitlines sit at the precharge level. The smallest differentials, where
read errors come from, are sensed near it, and the held point's noise falls
as the common mode drops (21.8 against 17.1 nV/rtHz at tt for 85 mV lower),
so the precharge level is the worse case. The common-mode kick-back, which
lowers both bitlines by more than 100 mV during the input phase, is left out
for the same reason.

The density is integrated from 1 kHz to 1 / (2 t_sense), where t_sense runs
from sae to a resolved output in the chain testbench. Signal and noise are
integrated over the same window, and the noise bandwidth of an integration
over a time T is 1 / (2 T). Flicker noise adds little at these bandwidths.
Starting at 1 MHz in place of 1 kHz lowers the figure by about 1%.

The hand figure is the white density of the input pair, both devices, over
the same band. It uses the gm of M1 and M2 from the operating point and
gamma = 1.

.. math::

   \sigma_{hand}^2 = 4 k T \gamma \left(\frac{1}{g_{m1}} + \frac{1}{g_{m2}}\right)
   \left(\frac{1}{2 t_{sense}} - 1\,\mathrm{kHz}\right)

The input device (1.00/0.50 um) gives gamma = 0.93 to 1.0 in saturation in
the kit's PSP model, so the long-channel 2/3 was not used. The table below
gives the drain current noise of one device over 4kT gm at tt, 27 C with the
gate at 0.95 V, where its saturation voltage is 0.50 V.

=====================  ======  ======  ======  ======  ======
Drain-source voltage   0.2 V   0.3 V   0.45 V  0.6 V   0.8 V
=====================  ======  ======  ======  ======  ======
S_id / (4 k T g_m)     2.95    1.77    1.15    0.98    0.93
=====================  ======  ======  ======  ======  ======

At the held point M1 runs below its saturation voltage (drain-source 0.20
to 0.31 V against 0.38 to 0.62 V), where its noise is high for its gm, and
the latch NMOS M3 and M4 add about a sixth of the noise power. The .noise
figure therefore comes out 1.5 to 1.7 times the hand figure.

4. Results
==========

The table below gives the noise term before and after the change, with the
gm of the input pair, the band and the hand figure. Before is the model
testbench at commit ae57461. After is the model grid of 2026-12-26 (``python3
scripts/sweeps.py model-grid --workers 6``, commit 29cd839), at the same
supply and temperature.

=============  ============  ===========  =========  ==========  ==========  =====
Case           Before (mV)   After (mV)   Hand (mV)  gm M1, M2   Band        Ratio
=============  ============  ===========  =========  ==========  ==========  =====
tt, 27 C       27.38         0.884        0.537      182.2 uS    1.586 GHz   1.65
tt, 125 C      22.86         1.176        0.706      127.3 uS    1.443 GHz   1.67
ss, -40 C      46.85         0.561        0.370      200.4 uS    1.068 GHz   1.51
ss, 125 C      27.55         0.973        0.612      109.7 uS    0.934 GHz   1.59
=============  ============  ===========  =========  ==========  ==========  =====

The noise now rises with temperature, as thermal noise should. Over the 125
points of the model grid the ratio to the hand figure lies between 1.51 and
1.75.

5. Time-varying check
=====================

One operating point cannot show that the pair's noise counts mostly early in
the window. A time-varying estimate was therefore made in transient, with the
amplifier on bitlines of 20 fF behind 1 Mohm from the supply and sae from a
buf_2 into 10 fF. A charge of 20 aC was injected into drain_bl at 10 ps
steps, and its effect on the latch split at a late observation time was
compared with that of a 1 mV input. Weighting the square of each response by
4kT gm(t) of the pair from the same transient, with gamma = 1, gives the
input-referred variance. The figure changed by less than 1% for observation
times from 0.6 to 1.2 ns. The table below compares it with the model's
figure.

=============  =============  ===============  =====
Case           Model (mV)     Time-varying     Ratio
=============  =============  ===============  =====
tt, 27 C       0.884          0.99 mV          1.12
ss, -40 C      0.561          0.79 mV          1.41
ss, 125 C      0.973          1.20 mV          1.23
=============  =============  ===============  =====

The model's figure is low by 10 to 30%. At the spreads below this moves z by
less than 0.1%, so it was accepted and the comment in the model says so.

6. Read error probability
=========================

The model still gives P_err = Phi(-z), with z = (dV - abs(mu_os)) over the
root sum of squares of sigma_os, sigma_n, s_I dV and sigma_rep. It now prints
z, each sigma and the spread. The offset and the current spreads come from
30 samples each, which show their distribution to about 2 sigma, so Phi(-z)
far beyond that is an extrapolation of a Gaussian tail. The model therefore
also prints P_err and z with every sampled sigma at its one-sided 95%
confidence limit (chi-square, 29 degrees of freedom, a factor of 1.28) and
the mean offset at its own limit. The datasheet quotes that figure as the
bound, for Gaussian tails, with its z and sigmas.

The table below gives the figures of the model grid at the same points.

=============  ======  =========  =====  ==========  =====  ========  =======  =======  =========
Case           dV      P_err      z      P_err 95%   z 95%  sigma_os  sigma_n  s_I dV   sigma_rep
=============  ======  =========  =====  ==========  =====  ========  =======  =======  =========
tt, 27 C       362.0   3.6e-57    15.89  6.3e-35     12.27  14.44     0.88     15.11    8.93
tt, 125 C      342.6   2.9e-53    15.32  1.8e-32     11.81  16.05     1.18     13.28    7.65
ss, -40 C      312.4   5.9e-35    12.28  1.2e-21     9.48   12.23     0.56     19.04    11.51
ss, 125 C      300.9   1.5e-39    13.11  2.8e-24     10.10  14.60     0.97     15.21    8.87
=============  ======  =========  =====  ==========  =====  ========  =======  =======  =========

All voltages are in mV. On a run at ss, -40 C made while the change was in
progress, the old noise term (47.1 mV over the new band) would have given
4.1e-9 at z = 5.76, so the change of noise term alone moves the worst corner
from above the specification's 1e-9 to well below it. The bitlines' own kT/C noise
(0.64 mV rms differential at 20.3 fF and 27 C) is not part of the sense
amplifier's term and is not included.

7. Runs
=======

The figures of sections 4 and 6 come from the model on the schematic sense
amplifier. Before is ``signoff sim signoff/forbit.toml model --corner tt -j
1`` and ``--corner ss`` at commit ae57461, on 2026-12-26. After is the model
grid named in section 4. The held point at ff, sf and fs, the gamma sweep and
the time-varying check were run by hand in ngspice with the model
testbench's header and netlist while the change was made.
