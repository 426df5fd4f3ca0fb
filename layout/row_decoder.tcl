# =============================================================================
# row_decoder.tcl  Forbit row decoder drawn at the bitcell row pitch
# =============================================================================
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/row_decoder.tcl
#
# Each NAND and its inverter take one row, 2.95 um tall like a bitcell row.
# The word-line drivers fill rows 0 to 15 and the replica row 16, and the
# predecoders lie in the rows below y = 0. Row k spans y = k H .. (k+1) H,
# odd rows mirrored, so that vss rails lie at even multiples of H and vdd
# rails at odd ones, as in the array. The transistors are turned with their
# gates along x. A row holds, from the left, the vertical lines of the
# inputs and predecode outputs, the gate contacts, the NAND's NMOS, one
# N-well band for both PMOS groups, and the inverter's NMOS. The right edge
# is x = 0, where each word line leaves on Metal3.

set H   2.95
set DY  0

drc off
snap internal
load row_decoder -silent
cellname rename row_decoder row_decoder
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------
# x of the NAND's NMOS left edge; the rest is placed from it
set XN   -5.95

set XGC  [expr {$XN - 0.25}]    ;# NAND gate contacts
set XNN  $XN                    ;# NAND NMOS, left edge
set XG1  [expr {$XN + 1.31}]    ;# NAND output node, Metal1 up the gap
set XPN  [expr {$XN + 1.62}]    ;# NAND PMOS, left edge
set XV   [expr {$XN + 2.47}]    ;# vdd, Metal1 up between the PMOS groups
set XPI  [expr {$XN + 2.70}]    ;# inverter PMOS, left edge
set XG2  [expr {$XN + 4.01}]    ;# inverter gate contact
set XNI  [expr {$XN + 4.32}]    ;# inverter NMOS, left edge
set XO   [expr {$XN + 5.55}]    ;# inverter output, Via1 and Via2
set XR   0.0                    ;# right edge
set XSS  [expr {$XN + 0.50}]    ;# vss strap
set XDD  $XV                    ;# vdd strap

# y in the row's own frame, from its vss rail
set YC0   0.66                  ;# lowest contact row
set PITCH 0.51                  ;# contact rows, gates between them
set YWL   0.46                  ;# word line
set YIN   1.50                  ;# input of a lone inverter, Metal3
set YOUT  2.40                  ;# output of a lone inverter, Metal3

# Vertical lines. wl_en, with a tap in every row, lies nearest the gates,
# and the predecode lines follow on Metal4 and Metal5 in turn, so that two
# lines on one metal lie two places apart. A low line has high lines beside
# it on its own metal, because the low lines switch against each other on
# every change of a0. The address lines and their complements run on Metal2
# in the predecoder rows alone, midway between the upper lines.
set LP 1.00                     ;# pitch of the lines
set x [expr {$XGC - 0.55}]
set i 0
foreach net {wl_en low0 high0 high1 low1 low2 high2 high3 low3} {
    set XL($net) $x
    set LAYER($net) [expr {$i % 2 ? "m4" : "m5"}]
    set x [expr {$x - $LP}]
    incr i
}
set x [expr {$XL(wl_en) - $LP / 2.0}]
foreach slot {{a1_n a3_n} a0 a2 a1 a3} {
    foreach net $slot {
        set XL($net) $x
        set LAYER($net) m2
    }
    set x [expr {$x - $LP}]
}

# a0_n and a2_n, the complements from the inverters in the NAND's place, run
# straight over the gate contacts they drive
foreach net {a0_n a2_n} {
    set XL($net) $XGC
    set LAYER($net) m2
}
set LINES {wl_en low0 high0 high1 low1 low2 high2 high3 low3 a0_n a2_n a1_n a3_n a0 a1 a2 a3}
foreach net $LINES { set TAPS($net) {} }

set KLOW  -10                   ;# lowest row
set KTOP  16                    ;# replica row
set YBOT  [expr {$KLOW * $H - 0.5}]

# -----------------------------------------------------------------------------
# Row frame
# -----------------------------------------------------------------------------
proc row {k} {
    set ::Y0 [expr {$k * $::H}]
    set ::FL [expr {($k % 2 + 2) % 2}]
}
# a tap of a vertical line, arriving on Metal1 (kind 1), Metal3 (2) or Metal2 (3)
proc tap {net y kind} { lappend ::TAPS($net) [list $y $kind] }

# a contact row's Metal1 stretched from x1 to x2
proc stretch {x1 x2 y} { cB m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}] }
# contact row down to the vss rail
proc tovss {x y} { cB m1 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $y }
# -----------------------------------------------------------------------------
# NAND stage
# -----------------------------------------------------------------------------
# NMOS in series from vss (bottom contact row) to the output (top row), the
# first gate next to vss as in the schematic. PMOS in parallel, output on
# the even contact rows and vdd on the odd ones. Each gate is contacted left
# of the NMOS and its Metal1 runs left to the input's line. The output joins
# on Metal1 in the gap between the NMOS and the N-well.
proc nand {k inputs wn wp} {
    row $k
    set n [llength $inputs]
    set xn [expr {$::XNN + $wn / 2.0}]
    set xp [expr {$::XPN + $wp / 2.0}]
    for {set g 0} {$g < $n} {incr g} {
        set y [expr {$::YC0 + ($g + 0.5) * $::PITCH}]
        dev n $wn 0.13 $xn [ty $y] 1 90
        dev p $wp 0.13 $xp [ty $y] 1 90
        cB poly [expr {$::XNN + $wn}] [expr {$y - 0.065}] $::XPN [expr {$y + 0.065}]
        cB poly $::XGC [expr {$y - 0.065}] $::XNN [expr {$y + 0.065}]
        cC poly $::XGC $y 0.30 0.30
        cC pc   $::XGC $y 0.16 0.16
        cC m1   $::XGC $y 0.26 0.16
        set net [lindex $inputs $g]
        if {$net ne "vdd"} {
            if {$::XL($net) < $::XGC} {
                cB m1 $::XL($net) [expr {$y - 0.08}] $::XGC [expr {$y + 0.08}]
            }
            tap $net [ty $y] 1
        }
    }
    set ytop [expr {$::YC0 + $n * $::PITCH}]

    # vss, output node, vdd
    tovss $xn $::YC0
    stretch [expr {$::XNN + $wn - 0.10}] [expr {$::XG1 + 0.08}] $ytop
    cB m1 [expr {$::XG1 - 0.08}] [expr {$::YC0 - 0.13}] [expr {$::XG1 + 0.08}] [expr {$ytop + 0.13}]
    for {set c 0} {$c <= $n} {incr c} {
        set y [expr {$::YC0 + $c * $::PITCH}]
        if {$c % 2 == 0} {
            stretch [expr {$::XG1 - 0.08}] [expr {$::XPN + 0.10}] $y
        } else {
            stretch [expr {$::XPN + $wp - 0.10}] $::XV $y
        }
    }
    cB m1 [expr {$::XV - 0.08}] [expr {$::YC0 + $::PITCH - 0.13}] [expr {$::XV + 0.08}] $::H
}

# -----------------------------------------------------------------------------
# Inverter stage
# -----------------------------------------------------------------------------
# PMOS of nf fingers (vdd | out | vdd) and one NMOS (vss | out), sharing the
# first gate along one poly line. The gate is contacted in the gap below it.
# The PMOS keeps to the right of its place, clear of the NAND's gates.
proc inverter {k wp nf wn} {
    row $k
    set ya $::YC0
    set yb [expr {$ya + $::PITCH}]
    set yg [expr {$ya + $::PITCH / 2.0}]
    set xl [expr {$::XPI + 1.0 - $wp}]
    set xr [expr {$::XPI + 1.0}]
    set xp [expr {$xl + $wp / 2.0}]
    set xn [expr {$::XNI + $wn / 2.0}]
    if {$nf == 2} {
        dev p $wp 0.13 $xp [ty $yb] 2 90
        set yg2 [expr {$yg + $::PITCH}]
        cB poly [expr {$xr + 0.08}] [expr {$yg - 0.065}] [expr {$xr + 0.21}] [expr {$yg2 + 0.065}]
        cB poly $xr [expr {$yg2 - 0.065}] [expr {$xr + 0.21}] [expr {$yg2 + 0.065}]
        stretch $::XV [expr {$xl + 0.10}] [expr {$yb + $::PITCH}]
    } else {
        dev p $wp 0.13 $xp [ty $yg] 1 90
    }
    dev n $wn 0.13 $xn [ty $yg] 1 90
    cB poly $xr [expr {$yg - 0.065}] $::XNI [expr {$yg + 0.065}]
    cB poly [expr {$::XG2 - 0.15}] $ya [expr {$::XG2 + 0.15}] $yg
    cC poly $::XG2 $ya 0.30 0.30
    cC pc   $::XG2 $ya 0.16 0.16
    cB m1   [expr {$::XG2 - 0.105}] [expr {$ya - 0.31}] [expr {$::XG2 + 0.105}] [expr {$ya + 0.145}]
    cC via1 $::XG2 $ya 0.20 0.20
    cC m2   $::XG2 $ya 0.21 0.29

    # vdd, vss, output across the gap
    stretch $::XV [expr {$xl + 0.10}] $ya
    cB m1 [expr {$::XV - 0.08}] [expr {$ya - 0.13}] [expr {$::XV + 0.08}] $::H
    tovss $xn $ya
    stretch [expr {$xr - 0.10}] [expr {$::XNI + 0.10}] $yb
    stretch [expr {$::XNI + $wn - 0.10}] [expr {$::XO + 0.10}] $yb
    cC m1   $::XO $yb 0.21 0.29
    cC via1 $::XO $yb 0.20 0.20
    cC m2   $::XO $yb 0.21 0.29
}

# NAND output to the inverter's gate on Metal2
proc link {k} {
    row $k
    cC m1   $::XG1 $::YC0 0.21 0.29
    cC via1 $::XG1 $::YC0 0.20 0.20
    cB m2 [expr {$::XG1 - 0.145}] [expr {$::YC0 - 0.105}] [expr {$::XG2 + 0.145}] [expr {$::YC0 + 0.105}]
}

# inverter output down to Metal3 at y, out to the right edge (a word line)
proc to_edge {k y name} {
    row $k
    set yb [expr {$::YC0 + $::PITCH}]
    cB m2 [expr {$::XO - 0.105}] [expr {$y - 0.145}] [expr {$::XO + 0.105}] $yb
    cC via2 $::XO $y 0.20 0.20
    cB m3 [expr {$::XO - 0.40}] [expr {$y - 0.13}] $::XR [expr {$y + 0.13}]
    LBL $name m3 [expr {$::XR - 0.15}] [ty $y]
}

# inverter output on Metal3 at y, left to the line of net
proc to_line {k y net} {
    row $k
    set yb [expr {$::YC0 + $::PITCH}]
    cB m2 [expr {$::XO - 0.105}] [expr {min($y, $yb) - 0.145}] [expr {$::XO + 0.105}] [expr {max($y, $yb) + 0.145}]
    cC via2 $::XO $y 0.20 0.20
    cB m3 $::XL($net) [expr {$y - 0.10}] [expr {$::XO + 0.145}] [expr {$y + 0.10}]
    tap $net [ty $y] 2
}

# -----------------------------------------------------------------------------
# Word-line drivers
# -----------------------------------------------------------------------------
for {set k 0} {$k < 16} {incr k} {
    nand $k [list low[expr {$k % 4}] high[expr {$k / 4}] wl_en] 1.0 0.5
    inverter $k 1.0 2 1.0
    link $k
    to_edge $k $YWL wl$k
}

# replica row, both predecode inputs on vdd; rwl lies 0.45 above the core
nand $KTOP {vdd vdd wl_en} 1.0 0.5
inverter $KTOP 1.0 2 1.0
link $KTOP
to_edge $KTOP 0.45 rwl
row $KTOP
foreach g {0 1} {
    set y [expr {$YC0 + ($g + 0.5) * $PITCH}]
    cC m1   $XGC $y 0.21 0.29
    cC via1 $XGC $y 0.20 0.20
}
cB m1 [expr {$XGC - 0.105}] [expr {$YC0 + 0.5 * $PITCH}] [expr {$XGC + 0.105}] [expr {$YC0 + 1.5 * $PITCH}]
cB m2 [expr {$XGC - 0.105}] [expr {$YC0 + 0.5 * $PITCH - 0.145}] [expr {$XGC + 0.105}] [expr {$H + 0.145}]
cC via1 $XGC $H 0.20 0.20

# -----------------------------------------------------------------------------
# Predecoders
# -----------------------------------------------------------------------------
# Each predecoder takes five rows: from the top y1, y0, the input inverters,
# y2 and y3. Both complements then reach only the rows next to their
# inverters. The first input of each NAND is the one next to vss, as in the
# schematic.
foreach {group first second top} {low a0 a1 -1 high a2 a3 -6} {
    foreach i {0 1 2 3} offset {1 0 3 4} {
        set k [expr {$top - $offset}]
        set in1 [expr {$i % 2 ? $first : "${first}_n"}]
        set in2 [expr {$i / 2 ? $second : "${second}_n"}]
        nand $k [list $in1 $in2] 0.7 0.5
        inverter $k 0.9 2 0.8
        link $k
        to_line $k $YWL $group$i
    }

    # input inverters, two to a row: the first in the NAND's place with its
    # output taken from the gap on Metal2 at the height of its gate, clear
    # of the vss strap's stack, the second in the inverter's place with its
    # gate fed on Metal3
    set k [expr {$top - 2}]
    nand $k [list $first] 0.3 0.6
    row $k
    set y [expr {$YC0 + 0.5 * $PITCH}]
    cC m1   $XG1 $y 0.21 0.29
    cC via1 $XG1 $y 0.20 0.20
    cB m2 $XL(${first}_n) [expr {$y - 0.105}] [expr {$XG1 + 0.145}] [expr {$y + 0.105}]
    tap ${first}_n [ty $y] 3

    inverter $k 0.6 1 0.3
    row $k
    cB m2 [expr {$XG2 - 0.105}] [expr {$YC0 - 0.145}] [expr {$XG2 + 0.105}] [expr {$YIN + 0.145}]
    cC via2 $XG2 $YIN 0.20 0.20
    cB m3 $XL($second) [expr {$YIN - 0.10}] [expr {$XG2 + 0.145}] [expr {$YIN + 0.10}]
    tap $second [ty $YIN] 2
    to_line $k $YOUT ${second}_n
}

# -----------------------------------------------------------------------------
# Vertical lines
# -----------------------------------------------------------------------------
# Each line spans its taps; the inputs run on down to the bottom edge, where
# they are labelled. A Metal4 or Metal5 line takes its taps through stacked
# vias with pads of the least area on the metals between.
set INPUTS {wl_en a0 a1 a2 a3}
foreach net $LINES {
    set x $XL($net)
    set layer $LAYER($net)
    set ys {}
    foreach t $TAPS($net) {
        lassign $t y kind
        lappend ys $y
        # a line over its gate contact has no Metal1 run, so the pad alone
        # must meet the least Metal1 area
        if {$kind == 1 && $x == $XGC} {
            C m1   $x $y 0.26 0.36
            C via1 $x $y 0.20 0.20
        } elseif {$kind == 1} {
            C m1   $x $y 0.21 0.29
            C via1 $x $y 0.20 0.20
        } elseif {$kind == 2} {
            C m3   $x $y 0.29 0.21
        }
        if {$layer eq "m2"} {
            C m2 $x $y 0.21 0.29
            if {$kind == 2} { C via2 $x $y 0.20 0.20 }
            continue
        }
        if {$kind == 1} {
            C m2   $x $y 0.21 0.69
            C via2 $x $y 0.20 0.20
            C m3   $x $y 0.50 0.29
        }
        C via3 $x $y 0.20 0.20
        if {$layer eq "m4"} {
            C m4 $x $y 0.21 0.29
        } else {
            C m4   $x $y 0.21 0.69
            C via4 $x $y 0.20 0.20
            C m5   $x $y 0.21 0.29
        }
    }
    set ylo [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
    set yhi [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
    if {$net in $INPUTS} {
        set ylo $YBOT
        LBL $net $layer $x [expr {$YBOT + 0.2}]
    }
    B $layer [expr {$x - 0.105}] $ylo [expr {$x + 0.105}] $yhi
}

# -----------------------------------------------------------------------------
# Rails, ties, N-well and straps
# -----------------------------------------------------------------------------
# Metal1 rails over the transistors alone, stopped short of the right edge,
# so that the lines left of the gate contacts cross none. The substrate ties lie under the vss rails
# beside the NMOS, the N-well ties under the vdd rails.
set XRAIL [expr {$XN - 0.60}]
for {set b $KLOW} {$b <= $KTOP + 1} {incr b} {
    set y [expr {$b * $H}]
    B m1 $XRAIL [expr {$y - 0.15}] [expr {$XR - 0.25}] [expr {$y + 0.15}]
    if {$b % 2 == 0} {
        foreach {x1 x2} [list [expr {$XN - 0.45}] [expr {$XN + 0.95}] [expr {$XNI + 0.08}] [expr {$XNI + 1.18}]] {
            B psd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
            foreach x [list [expr {$x1 + 0.25}] [expr {$x2 - 0.25}]] { C psc $x $y 0.16 0.16 }
        }
        stack $XSS $y
    } else {
        set x1 $XPN
        set x2 [expr {$XPI + 1.0}]
        B nsd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        foreach x [list [expr {$x1 + 0.25}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 0.25}]] { C nsc $x $y 0.16 0.16 }
        stack $XDD $y
    }
}
B nwell $XG1 [expr {$KLOW * $H}] $XG2 [expr {($KTOP + 1) * $H + 0.40}]

set YS0 [expr {$KLOW * $H}]
set YS1 [expr {$KTOP * $H}]
set YD0 [expr {($KLOW + 1) * $H}]
set YD1 [expr {($KTOP + 1) * $H}]
B m4 [expr {$XSS - 0.15}] [expr {$YS0 - 0.15}] [expr {$XSS + 0.15}] [expr {$YS1 + 0.15}]
B m4 [expr {$XDD - 0.15}] [expr {$YD0 - 0.15}] [expr {$XDD + 0.15}] [expr {$YD1 + 0.15}]
LBL vss m4 $XSS [expr {8 * $H}]
LBL vdd m4 $XDD [expr {9 * $H}]

# -----------------------------------------------------------------------------
# Write the GDS
# -----------------------------------------------------------------------------
select top cell
if {![info exists ::no_gds]} {
    file mkdir build/layout
    gds write build/layout/row_decoder.gds
    quit -noprompt
}
