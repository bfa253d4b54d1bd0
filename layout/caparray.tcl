# ---------------------------------------------------------------------------
# caparray.tcl   stage-1 array C1 with C2, common centroid, Magic
# ---------------------------------------------------------------------------

set out build/layout
file mkdir $out
cd $out
foreach old [glob -nocomplain caparray.mag caparray.gds mim_unit_top.mag sky130_fd_pr__cap_mim_m3_1_*.mag] {
    file delete $old
}

# ---------------------------------------------------------------------------
# Unit and grid
# ---------------------------------------------------------------------------
# One kit MIM unit, 5.44 um square (62.5 fF). Around its centre the unit has
# metal3 (bottom plate) to +/-3.65 by +/-2.92 um, the metal4 top plate from
# -3.255 to 1.795 by +/-2.525 um, and the bottom plate's metal4 tab from
# 3.15 to 3.63 um.
load mim_unit_top -force
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xu w 5.44 l 5.44 nx 1 ny 1
set unit [lindex [cellname list children mim_unit_top] 0]

set pitch_x 10.0
set pitch_y 7.0
set columns 7
set rows    6

# Active units, row by row from the bottom of the inner 4 x 5 block. Every
# group is symmetric about the block's centre, which b1 and bd share. C2
# sits on the block's left and right edges, so that vout leaves through the
# column gaps beside it and never runs under a vx strap. The two inner
# dummies end their columns, so that each column's vx strap is unbroken.
set block {
    {VSS  b4 b2 b4 b8}
    {vout b8 b1 b8 b8}
    {b8   b8 bd b8 vout}
    {b8   b4 b2 b4 VSS}
}

proc net_at {row column} {
    global block rows columns
    if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
        return VSS
    }
    return [lindex $block [expr {$row - 1}] [expr {$column - 1}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
load caparray -force
snap internal
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        # getcell puts the cell's lower left corner at the box
        box [expr {$x - 3.65}]um [expr {$y - 2.92}]um [expr {$x - 3.65}]um [expr {$y - 2.92}]um
        getcell $unit
        identify xc_${row}_${column}
    }
}

# Dummies: top plate joined to the tab, so both plates are on VSS
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[net_at $row $column] ne "VSS"} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        paint_box m4 [expr {$x + 1.5}] [expr {$y - 1.0}] [expr {$x + 3.4}] [expr {$y + 1.0}]
    }
}

# ---------------------------------------------------------------------------
# vx: metal4 straps down each active column over the top plates, a metal5
# stub from each column's last vx unit up to a bus over the top dummy row
# ---------------------------------------------------------------------------
set top_row [expr {$rows - 2}]
set bus_y [expr {($top_row + 1) * $pitch_y}]
for {set column 1} {$column < $columns - 1} {incr column} {
    set x [expr {$column * $pitch_x}]
    set vx_rows {}
    for {set row 1} {$row <= $top_row} {incr row} {
        if {[net_at $row $column] ne "VSS"} {lappend vx_rows $row}
    }
    foreach row [lrange $vx_rows 0 end-1] next [lrange $vx_rows 1 end] {
        if {$next != $row + 1} {
            error "column $column: a dummy inside the vx strap"
        }
        set y [expr {$row * $pitch_y}]
        paint_box m4 [expr {$x - 2.5}] [expr {$y + 2.0}] [expr {$x + 1.0}] [expr {$y + $pitch_y - 2.0}]
    }
    # via4 on an extension of the strap above the last vx unit, clear of
    # the unit's cap contact
    set y [expr {[lindex $vx_rows end] * $pitch_y}]
    paint_box m4   [expr {$x - 2.5}]  [expr {$y + 2.0}] [expr {$x + 1.0}]  [expr {$y + 4.0}]
    paint_box via4 [expr {$x - 1.35}] [expr {$y + 2.7}] [expr {$x - 0.15}] [expr {$y + 3.9}]
    paint_box m5   [expr {$x - 1.75}] [expr {$y + 2.5}] [expr {$x + 0.25}] [expr {$bus_y + 1.6}]
}
paint_box m5 [expr {$pitch_x - 1.55}] $bus_y [expr {($columns - 2) * $pitch_x + 0.05}] [expr {$bus_y + 1.6}]

# ---------------------------------------------------------------------------
# Bottom plates: a via2 under each unit's metal4 tab, where the plate's
# metal3 lies 1.36 um from the cap layer (capm.11 asks 1.34 um of any other
# metal3), a metal2 stub into the gap on the right, a metal1 track per net
# down the gap, and metal3 buses below the array. Dummy rows join a VSS bus
# above and one below on metal2.
# ---------------------------------------------------------------------------
set buses {VSS b8 b4 b2 b1 bd vout}
set left  [expr {-$pitch_x / 2.0}]
set right [expr {($columns - 0.5) * $pitch_x}]
foreach net $buses {
    set bus_top($net) [expr {-4.1 - [lsearch $buses $net]}]
    paint_box m3 $left [expr {$bus_top($net) - 0.5}] $right $bus_top($net)
}
set vss_top [expr {($rows - 1) * $pitch_y + 4.1}]
paint_box m3 $left $vss_top $right [expr {$vss_top + 0.5}]

proc plate_via {x y} {
    paint_box m3   [expr {$x + 3.35}] [expr {$y - 0.3}]  [expr {$x + 3.75}] [expr {$y + 0.3}]
    paint_box via2 [expr {$x + 3.4}]  [expr {$y - 0.14}] [expr {$x + 3.68}] [expr {$y + 0.14}]
}

# via1 and via2 stacked onto a bus from a metal1 track
proc bus_stack {t y} {
    paint_box m2   [expr {$t - 0.2}] [expr {$y - 0.2}] [expr {$t + 0.2}] [expr {$y + 0.2}]
    paint_box via1 [expr {$t - 0.15}] [expr {$y - 0.15}] [expr {$t + 0.15}] [expr {$y + 0.15}]
    paint_box via2 [expr {$t - 0.15}] [expr {$y - 0.15}] [expr {$t + 0.15}] [expr {$y + 0.15}]
}

for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    set tracks {}
    set ring_column [expr {$column == 0 || $column == $columns - 1}]
    for {set row 0} {$row < $rows} {incr row} {
        set net [net_at $row $column]
        set y [expr {$row * $pitch_y}]
        plate_via $x $y

        # dummy rows of the active columns straight onto the VSS buses
        if {!$ring_column && $row == 0} {
            paint_box m2 [expr {$x + 3.35}] [expr {$bus_top(VSS) - 0.45}] [expr {$x + 3.68}] [expr {$y + 0.2}]
            paint_box via2 [expr {$x + 3.4}] [expr {$bus_top(VSS) - 0.39}] [expr {$x + 3.68}] [expr {$bus_top(VSS) - 0.11}]
            continue
        }
        if {!$ring_column && $row == $rows - 1} {
            paint_box m2 [expr {$x + 3.35}] [expr {$y - 0.2}] [expr {$x + 3.68}] [expr {$vss_top + 0.45}]
            paint_box via2 [expr {$x + 3.4}] [expr {$vss_top + 0.11}] [expr {$x + 3.68}] [expr {$vss_top + 0.39}]
            continue
        }

        if {[lsearch $tracks $net] < 0} {lappend tracks $net}
        set t [expr {$x + 4.05 + 0.6 * [lsearch $tracks $net]}]
        paint_box m2   [expr {$x + 3.35}] [expr {$y - 0.2}] [expr {$t + 0.2}] [expr {$y + 0.2}]
        paint_box via1 [expr {$t - 0.15}] [expr {$y - 0.15}] [expr {$t + 0.15}] [expr {$y + 0.15}]
        if {![info exists track_top($column,$net)] || $y > $track_top($column,$net)} {
            set track_top($column,$net) $y
        }
    }
    if {[llength $tracks] > 3} {error "column $column needs more than three tracks"}
    foreach net $tracks {
        set t [expr {$x + 4.05 + 0.6 * [lsearch $tracks $net]}]
        set landing [expr {$bus_top($net) - 0.25}]
        set top $track_top($column,$net)
        if {$ring_column} {set top [expr {$vss_top + 0.25}]}
        paint_box m1 [expr {$t - 0.2}] [expr {$landing - 0.25}] [expr {$t + 0.2}] [expr {$top + 0.25}]
        bus_stack $t $landing
        if {$ring_column} {bus_stack $t [expr {$vss_top + 0.25}]}
    }
}

# ---------------------------------------------------------------------------
# Ports, on metal in the top cell
# ---------------------------------------------------------------------------
proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make $index
}
set index 1
foreach net {b8 b4 b2 b1 bd vout VSS} {
    port_label $net metal3 $left [expr {$bus_top($net) - 0.5}] [expr {$left + 1.0}] $bus_top($net) [incr index]
}
port_label vx metal5 [expr {$pitch_x - 1.55}] $bus_y [expr {$pitch_x + 0.05}] [expr {$bus_y + 1.6}] 1

# ---------------------------------------------------------------------------
# Write
# ---------------------------------------------------------------------------
select top cell
writeall force
gds write caparray.gds
quit -noprompt
