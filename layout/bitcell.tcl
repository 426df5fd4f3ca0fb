# =============================================================================
# bitcell.tcl  The 6T cell frame shared by the column and the replica column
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
