.. ============================================================================
.. far_end_rc.rst  Far-end write through the added word-line RC
.. ============================================================================

=============================
Far-end write through 5 ns RC
=============================

1. Failure
==========

The first wl_rc testbench used an rhigh of 1 x 2.9 um and a cap_cmim of
22 x 22 um, chosen from the nominal sheet resistance and capacitance. At ss,
-40 C with the wcs resistor and capacitor models it measured tau = 6.36 ns,
and the far-end cell of the first-cut bitcell (pull-up 0.20/0.13 um) was not
written within the 10 ns pulse.

2. Cause
========

rhigh at wcs and -40 C is about 1.45 times its nominal value, and cap_cmim at
wcs about 1.1 times, so an RC sized at nominal is 30% slow at the row's
corner. The word line then stays below the level at which the access device
overcomes the pull-up for most of the pulse.

3. Fix
======

The resistor was shortened to 1 x 2.10 um, which gives tau = 5.04 ns at ss,
-40 C, wcs (`signoff sim signoff/forbit.toml wl_rc --corner ss`), and the
bitcell pull-up was lengthened to 0.20 um for its write margin at low word
line (see bitcell_pullup.rst). The far-end cell is then written and read back
in both polarities.
