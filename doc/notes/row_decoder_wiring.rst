.. ============================================================================
.. row_decoder_wiring.rst  Wiring of the drawn row decoder
.. ============================================================================

=============================
Drawn row decoder wiring
=============================

1. Failure
==========

The first drawing of the row decoder put all 17 vertical lines (inputs,
their complements, predecode outputs and wl_en) on Metal2 at a 0.43 um pitch.
On its extraction the decoder bench gave 9 decode errors at ss, 1.08 V,
-40 C, against none on the schematic without wires (`signoff sim
signoff/row_decoder.toml decoder --corner ss_cold`, with and without
``--schematic``, 2026-12-27).

2. Cause
========

low0 fell too late. When a0 rose, the previous word line was still selected
when wl_en came. The dense Metal2 bundle loaded the predecode lines and the
inverted inputs, which the schematic's wire estimates leave out, and the
inverted inputs drive the most delay per femtofarad (about 17 ps/fF on a0_n
at ss, -40 C, in copies of the bench's deck with capacitance added).

3. Fix
======

The input inverters sit between the predecode rows, the inverted-input lines
are shared and run next to the gates they drive, and the predecode lines
alternate between Metal4 and Metal5 at a 1 um pitch with wl_en nearest the
gate contacts. The Metal1 rails cover only the transistors. Every address
now decodes at all three corners of the decoder's configuration. The
extraction's wiring fell from 188 to 159 fF, and a0 to low0 at ss, 1.08 V,
-40 C from 0.394 to 0.347 ns, against 0.339 ns on the schematic with its
estimated wires (copies of the bench's deck with probes, 2026-12-27). The
rest of the gap needs wider input inverters, so the macro benches still
simulate the schematic decoder.
