# =============================================================================
# array.tcl  Sixteen abutted columns and the replica column
# =============================================================================
# Run from the project's root after the column and the replica column:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/array.tcl
#
# The columns abut at their 3.6 um pitch, bit 0 on the left, next to the row
# decoder. The replica column sits at the far end of the word lines with its
# cell rows level with the core's. The replica word line runs over the top of
# the core on Metal3 at the word lines' width.

set W      3.6
set XREP   57.6
set YRWL   47.65

drc off
snap internal
gds noduplicates true
gds read build/layout/column.gds
gds read build/layout/replica_column.gds
load array -silent
box 0 0 0 0

source [file join [file dirname [info script]] draw.tcl]

# -----------------------------------------------------------------------------
# Placement
# -----------------------------------------------------------------------------
for {set i 0} {$i < 16} {incr i} {
    box 0 0 0 0
    getcell column child 0 0 parent [r5 [expr {$i * $W}]]um 0um
    select clear
}
box 0 0 0 0
getcell replica_column child 0 0 parent [r5 $XREP]um 0um
select clear

# -----------------------------------------------------------------------------
# Replica word line
# -----------------------------------------------------------------------------
B m3 0 [expr {$YRWL - 0.13}] $XREP [expr {$YRWL + 0.13}]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
# Each label sits on a patch of its own metal in this cell, over the child's
# wire, so that it names the net after flattening.
proc port {name layer x y} {
    C $layer $x $y 0.14 0.14
    LBL $name $layer $x $y
}

for {set k 0} {$k < 16} {incr k} {
    if {$k % 2} {
        set y [expr {($k + 1) * 2.95 - 0.46}]
    } else {
        set y [expr {$k * 2.95 + 0.46}]
    }
    port wl$k m3 0.3 $y
}
port rwl   m3 0.3 $YRWL
port pre_n m3 1.8 -2.02
port we_en m3 1.8 -7.22
port sae   m4 1.8 -8.18

for {set i 0} {$i < 16} {incr i} {
    set x0 [expr {$i * $W}]
    port d$i    m4 [expr {$x0 + 2.3}]   -28.4
    port out$i  m1 [expr {$x0 + 2.655}] -26.38
    port outb$i m1 [expr {$x0 + 0.945}] -26.38
}

port read_window m4 [expr {$XREP + 0.82}] -30.5
port rbl_done    m2 [expr {$XREP + 1.35}] -6.5
port rbl         m2 [expr {$XREP + 2.88}] 10.0

port vdd  m4 3.3  -12.7
port vdda m4 2.35 23.6
port vss  m4 1.8  23.6

# -----------------------------------------------------------------------------
# Write the GDS
# -----------------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/array.gds
quit -noprompt
