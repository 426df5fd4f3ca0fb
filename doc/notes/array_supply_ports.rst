.. ============================================================================
.. array_supply_ports.rst  Array supplies lost on a wide subcircuit call
.. ============================================================================

==================================
Array supplies on a wide call
==================================

1. Failure
==========

With the sixteen columns and the replica column gathered into one array
subcircuit, the first access run at ss, 1.08 V, 125 C wrote no cell. Every
written cell settled at 0.3 to 0.5 V, the bitlines sat at about 26 mV with
precharge on, and VDDA supplied no current at the operating point.

2. Cause
========

The array was called with 106 nodes, its last three vdd, vdda and vss. In
ngspice 45 a subcircuit call with more than 101 nodes has every node whose
name matches a .param replaced by that parameter's braces, so the array's
supplies became the nodes {vdd} and {vdda} of the macro, tied to nothing. A
call with 101 nodes or fewer keeps them. The corners set vdd and vdda as
parameters, so every macro testbench is exposed to it.

A small deck reproduces it: a subcircuit of n nodes whose last nodes are
vdd and vdda, each loaded by a resistor, called with n nodes beside
``.param vdd=1 vdda=1``. The supply current is 1 mA up to n = 101 and zero
from n = 102.

3. Fix
======

The bitlines are no longer ports of the array, which now has 74 nodes. Benches
probe them inside it (xdut.xarray.bl0). Any subcircuit call of the macro must
stay at 101 nodes or fewer.
