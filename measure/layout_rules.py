# =============================================================================
# layout_rules.py  Latch-up reach and wide-metal spacing on a GDS
# =============================================================================
"""Check rule LU.b and the wide-metal spacing rules on one cell of a GDS.

The cell is flattened and its layers are derived as in the IHP SG13G2 KLayout
deck. A file that cannot be read, a missing cell or a cell without active area
ends the run with an error and no figure.
"""

import argparse
import os
import re
import sys

import klayout.db as db

# -----------------------------------------------------------------------------
# Layers and rules
# -----------------------------------------------------------------------------

ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)
IND         = (27, 0)

METALS = {"Metal1":    (8, 0),
          "Metal2":    (10, 0),
          "Metal3":    (30, 0),
          "Metal4":    (50, 0),
          "Metal5":    (67, 0),
          "TopMetal2": (134, 0)}

BITLINES = ("bl", "blb")

LU_B_REACH_UM = 20.0
LU_B_STEP_UM  = 0.5
OCTAGON       = 1
SQUARE        = 2

# rule, metal, width above (um), run above (um), space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22),
              ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def load(path, top):
    """Read a GDS and return the layout and the cell named top."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path}: no cell named {top}")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# -----------------------------------------------------------------------------
# LU.b
# -----------------------------------------------------------------------------

def well_layers(layout, cell):
    """N+ active in PWell and substrate ties, derived as in the kit's deck."""
    activ = flat(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError(f"cell {cell.name} holds no active area")
    psd = flat(layout, cell, PSD)
    nwell = flat(layout, cell, NWELL)
    digisub = flat(layout, cell, DIGISUB)
    digisub_rim = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))

    chip = db.Region(cell.bbox())
    pwell = chip - flat(layout, cell, PWELL_BLOCK) - nwell - digisub_rim
    nactive = activ - (psd + flat(layout, cell, NSD_BLOCK))
    ties = (activ & psd) & pwell
    return nactive & pwell, ties


def reach(layout, ties, microns):
    """Ties grown by microns in the kit's steps of 0.5 um with octagon corners.

    Grown in steps, not at once, because a single octagon sizing lands up to
    35 nm short of the kit's on a corner.
    """
    grown, done = ties, 0.0
    while done < microns - 1e-9:
        step = min(LU_B_STEP_UM, microns - done)
        grown = grown.sized(to_dbu(layout, step), OCTAGON)
        done += step
    return grown


def covered(layout, nactive, ties, microns):
    return (nactive - reach(layout, ties, microns)).is_empty()


def lu_b(layout, cell):
    """Return (N+ areas with a part out of reach, worst reach in um or None)."""
    nactive, ties = well_layers(layout, cell)
    if nactive.is_empty():
        return 0, None
    if ties.is_empty():
        return nactive.count(), None

    outside = nactive - reach(layout, ties, LU_B_REACH_UM)
    violations = nactive.interacting(outside).count()

    # Bracket, then bisect on whole database units for the smallest reach
    low, high = 0, to_dbu(layout, LU_B_REACH_UM)
    while not covered(layout, nactive, ties, high * layout.dbu):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covered(layout, nactive, ties, middle * layout.dbu):
            high = middle
        else:
            low = middle
    return violations, high * layout.dbu


# -----------------------------------------------------------------------------
# Wide-metal spacing
# -----------------------------------------------------------------------------

def wide_metal(layout, cell):
    """Return a list of (rule, space in um, rule space in um), one per error."""
    errors = []
    for rule, metal, width, run, space in WIDE_RULES:
        lines = flat(layout, cell, METALS[metal])
        if lines.is_empty():
            continue
        candidates = lines - flat(layout, cell, IND) if metal == "TopMetal2" else lines
        half = to_dbu(layout, width / 2)
        wide = candidates.sized(-half, SQUARE).sized(half, SQUARE)
        if wide.is_empty():
            continue

        # The kit's deck checks lines against wide lines only, which never
        # sees an edge that lies on a wide line itself, so two wide lines side
        # by side go unchecked there. Their space is checked here as well.
        limits = (db.Region.Euclidian, None, to_dbu(layout, run + 0.001), None)
        pairs = lines.separation_check(wide, to_dbu(layout, space), False, *limits)
        pairs += wide.space_check(to_dbu(layout, space), False, *limits)

        # A space seen by both checks is counted once
        seen = set()
        for pair in pairs.each():
            key = frozenset(tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))
                            for edge in (pair.first, pair.second))
            if key in seen:
                continue
            seen.add(key)
            errors.append((rule, pair.distance() * layout.dbu, space))
    return errors


# -----------------------------------------------------------------------------
# Bitline wiring from the extracted netlist
# -----------------------------------------------------------------------------

# "meg" before "m", which SPICE reads as milli
SCALES = {"meg": 1e6, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6,
          "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}


def value(text):
    """A SPICE number such as 1.75e-15 or 83f, in SI units."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", text.lower())
    suffix = match.group(2) if match else None
    scale = next((SCALES[prefix] for prefix in SCALES if suffix and suffix.startswith(prefix)),
                 1.0 if suffix == "" else None)
    if scale is None:
        raise LayoutError(f"capacitor value {text} is not a number")
    try:
        return float(match.group(1)) * scale
    except ValueError:
        raise LayoutError(f"capacitor value {text} is not a number") from None


def wire_capacitance(path, top, nets):
    """Sum of the capacitors on each net inside subcircuit top, in farads."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LayoutError(f"{path}: {error}") from None
    totals = dict.fromkeys(nets, 0.0)
    inside = found = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == top
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(words) >= 4:
            for net in set(words[1:3]) & set(nets):
                totals[net] += value(words[3])
    if not found:
        raise LayoutError(f"{path}: no subcircuit {top}")
    empty = [net for net, total in totals.items() if total <= 0]
    if empty:
        raise LayoutError(f"{path}: no wiring capacitance on {', '.join(empty)}")
    return totals


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="extracted netlist of the cell, for the wiring of --nets")
    parser.add_argument("--nets", nargs="+", default=list(BITLINES),
                        help="nets whose wiring is printed; bl and blb pairs also get their mismatch")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
        violations, worst = lu_b(layout, cell)
        errors = wide_metal(layout, cell)
        wiring = wire_capacitance(args.netlist, args.top, args.nets) if args.netlist else {}
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    print(f"lu_b_violations = {violations}")
    if worst is not None:
        print(f"lu_b_worst_um = {worst:.3f}")
    elif violations:
        print("layout_rules: no substrate tie in PWell", file=sys.stderr)
    print(f"wide_metal_violations = {len(errors)}")
    shortfall = max((required - found for _, found, required in errors), default=0.0)
    print(f"wide_metal_worst_shortfall_um = {shortfall:.3f}")
    for rule, found, required in errors:
        print(f"layout_rules: {rule} space {found:.3f} um, rule {required:.3f} um",
              file=sys.stderr)
    for net, total in wiring.items():
        print(f"{net}_wire_ff = {total * 1e15:.3f}")
    for net, true in wiring.items():
        match = re.fullmatch(r"bl(\d*)", net)
        complement = wiring.get(f"blb{match.group(1)}") if match else None
        if complement is not None:
            print(f"bitline{match.group(1)}_wire_mismatch_pct = "
                  f"{200 * abs(true - complement) / (true + complement):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
