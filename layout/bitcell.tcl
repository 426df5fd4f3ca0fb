# =============================================================================
# bitcell.tcl  Cell frame and precharge of the column and the replica
# =============================================================================
# Cell frame: y = 0 is the vss rail (with its substrate tie), y = H the vdda
# rail (with the N-well tie). The NMOS row at YN holds, left to right:
# bl | access (wl) | q | pull-down (gate qb) | vss | pull-down (gate q) | qb |
# access (wl) | blb, the devices overlapping at their shared contacts. The
# PMOS row at YP holds q | pull-up (qb) | vdda | pull-up (q) | qb. The two
# cross-couplings cross in the gap between the rows on two Metal1 tracks, YA
# and YB, which the calling script draws. Each access gate turns in below the
# NMOS row to its own poly contact at c -/+ 0.6, which rises to Metal2 under
# the word line's Metal3 at YW.

set W   3.6
set c   [expr {$W / 2.0}]
set H   2.95
set BLX 1.08
set YN  1.21
set YP  2.34
set YW  [expr {$YN - 0.75}]
set YA  1.63
set YB  1.97
set NWB 1.8

# devices, straps, contacts and N-well of row k, all but the cross-coupling
# and the word line's Metal3
proc cell_body {k} {
    global c W H YN YP YW NWB BLX
    set ::Y0 [expr {$k * $H}]
    set ::FL [expr {$k % 2}]
    set sa [sdoff 0.2 0.13]
    set sp [sdoff 0.4 0.13]
    set su [sdoff 0.2 0.2]
    # transistors: access, pull-down, pull-down, access; pull-ups
    dev n 0.2 0.13 [expr {$c - $sp*2 - $sa}] [ty $YN]
    dev n 0.4 0.13 [expr {$c - $sp}] [ty $YN]
    dev n 0.4 0.13 [expr {$c + $sp}] [ty $YN]
    dev n 0.2 0.13 [expr {$c + $sp*2 + $sa}] [ty $YN]
    dev p 0.2 0.2  [expr {$c - $su}] [ty $YP]
    dev p 0.2 0.2  [expr {$c + $su}] [ty $YP]
    # gate joins: pull-down with pull-up, each side
    foreach s {-1 1} {
        cB poly [expr {$c + $s*0.19}] [expr {$YN + 0.27}] [expr {$c + $s*0.42}] [expr {$YP - 0.22}]
    }
    # storage node straps from the NMOS contact to the PMOS contact
    foreach s {-1 1} {
        cB m1 [expr {$c + $s*0.77}] [expr {$YN - 0.08}] [expr {$c + $s*0.61}] [expr {$YP + 0.08}]
        cB m1 [expr {$c + $s*0.77}] [expr {$YN - 0.08}] [expr {$c + $s*0.43}] [expr {$YN + 0.08}]
        cB m1 [expr {$c + $s*0.77}] [expr {$YP - 0.08}] [expr {$c + $s*0.56}] [expr {$YP + 0.08}]
    }
    # word line: each access gate down and in to its own poly contact, vias
    # to Metal2
    set xa [expr {$sp*2 + $sa}]
    foreach s {-1 1} {
        cB poly [expr {$c + $s*$xa - 0.065}] [expr {$YW - 0.10}] [expr {$c + $s*$xa + 0.065}] [expr {$YN - 0.05}]
        cB poly [expr {$c + $s*($xa + 0.065)}] [expr {$YW - 0.10}] [expr {$c + $s*0.5}] [expr {$YW + 0.10}]
        set xw [expr {$c + $s*0.6}]
        cC poly $xw $YW 0.30 0.30
        cC pc   $xw $YW 0.16 0.16
        cC m1   $xw $YW 0.45 0.21
        cC via1 $xw $YW 0.20 0.20
        cC m2   $xw $YW 0.26 0.56
        cC via2 $xw $YW 0.20 0.20
    }
    # vss: centre contact down to the rail; vdda: centre contact up
    cB m1 [expr {$c - 0.08}] 0 [expr {$c + 0.08}] $YN
    cB m1 [expr {$c - 0.08}] $YP [expr {$c + 0.08}] $H
    # bitlines: contact, Via1
    foreach s {-1 1} {
        set x [expr {$c + $s*$BLX}]
        cC m1 $x $YN 0.21 0.45
        cC via1 $x $YN 0.20 0.20
    }
    # N-well over the PMOS row, shared with the mirrored neighbour
    cB nwell 0 $NWB $W $H
}

# -----------------------------------------------------------------------------
# Periphery of a column
# -----------------------------------------------------------------------------
# The periphery straps run at PSS (vss) and PDD (vdd), which the calling
# script sets.

# stack from a rail to a periphery strap (pads kept inside the column)
proc pstack {x y} {
    C m1 $x $y 0.30 0.30
    C via1 $x $y 0.20 0.20
    C m2 $x $y 0.20 0.72
    C via2 $x $y 0.20 0.20
    if {$x < $::c} {
        B m3 0 [expr {$y - 0.12}] 0.6 [expr {$y + 0.12}]
    } else {
        B m3 [expr {$::W - 0.6}] [expr {$y - 0.12}] $::W [expr {$y + 0.12}]
    }
    C via3 $x $y 0.20 0.20
    C m4 $x $y 0.30 0.30
}
proc vssrail {y} { rail $y; ptap $y; pstack $::PSS $y }
proc vddrail {y} { rail $y; ntap $y; pstack $::PDD $y }

# a contact's Via1 with a Metal2 jog to a bitline at xb
proc jog {x y xb} {
    C m1 $x $y 0.30 0.30
    C via1 $x $y 0.20 0.20
    B m2 [expr {min($x, $xb) - 0.105}] [expr {$y - 0.145}] [expr {max($x, $xb) + 0.105}] [expr {$y + 0.145}]
}

# precharge under the cells: the PMOS pair from vdd to the bitlines at xl and
# xr, the equalizer between them, and pre_n on a poly bar up to its Metal3
# line across the column
proc precharge {xl xr} {
    B nwell 0 -3.55 $::W -0.40
    set y -1.55
    dev p 0.5 0.13 1.035 $y
    dev p 0.5 0.13 2.565 $y
    jog 1.29 $y $xl
    jog 2.31 $y $xr
    B poly 0.97 -2.12 2.63 -1.92
    C poly 1.8 -2.02 0.30 0.30
    C pc   1.8 -2.02 0.16 0.16
    C m1   1.8 -2.02 0.45 0.21
    C via1 1.8 -2.02 0.20 0.20
    C m2   1.8 -2.02 0.72 0.20
    C via2 1.8 -2.02 0.20 0.20
    B m3 0 -2.15 $::W -1.89
    set y -2.5
    dev p 0.3 0.13 1.8 $y
    B poly 1.735 -2.35 1.865 -2.0
    jog 1.545 $y $xl
    jog 2.055 $y $xr
}
