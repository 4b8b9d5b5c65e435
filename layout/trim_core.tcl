# ============================================================================
# trim_core.tcl
# Magic layout of the trim mirrors and cascoded subtractor
# ============================================================================

# Devices sit in rows of fixed-pitch cells. Each device connects to horizontal
# metal3 tracks in the channels above and below its row through metal2 stubs,
# and the tracks of one net meet on a vertical metal2 spine at the right.

file mkdir build/layout
cd build/layout
load trim_core -silent
snap internal

# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

set grid        200
set cell_gap    1.5
set track_pitch 0.8
set track_width 0.4
set stub_width  0.3
set margin      0.8
set spine_pitch 0.8

proc snap_um {value} {
    return [expr {round($value * $::grid) / double($::grid)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap_um $x1]um [snap_um $y1]um [snap_um $x2]um [snap_um $y2]um
    paint $layer
}

# via1 on a pad that is long in x or y, so that each metal encloses it
# by 0.03 um more in one direction
proc via1_at {x y} {
    set x [snap_um $x]
    set y [snap_um $y]
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.16}] [expr {$x + 0.23}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.16}] [expr {$x + 0.23}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    set x [snap_um $x]
    set y [snap_um $y]
    rect metal2 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Device kinds
# ----------------------------------------------------------------------------

# kind: generator, width, length, top gate contact offset beyond W/2
array set kinds {
    unit    {nfet_01v8_lvt 12.65 12.65 0.275}
    triode  {nfet_01v8_lvt 15.8  15.8  0.275}
    casn    {nfet_01v8_lvt 8     1     0.275}
    pmir    {pfet_01v8_lvt 12.65 3.16  0.32}
    casp    {pfet_01v8_lvt 8     2     0.32}
    res     {res_high_po_0p69 0.69 83.8 0}
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

# Each entry is name kind and its nets. MOS: drain gate source ring.
# Resistor: top bottom ring. A dash is a dummy, tied to the row's rail.
proc dummy_n {} { return {- unit vss vss vss vss} }
proc dummy_p {} { return {- pmir vdd vdd vdd vdd} }

set rows {}
lappend rows [lrepeat 10 [dummy_n]]
lappend rows [list [dummy_n] \
    {tai1 triode sai vg_trim_in tai_mid vss}  {tbo1 triode sbo vg_mid tbo_mid vss} \
    {tao1 triode sao vg_trim_out tao_mid vss} {tbi1 triode sbi vg_mid tbi_mid vss} \
    {tbi2 triode tbi_mid vg_mid vss vss}      {tao2 triode tao_mid vg_trim_out vss vss} \
    {tbo2 triode tbo_mid vg_mid vss vss}      {tai2 triode tai_mid vg_trim_in vss vss} \
    [dummy_n]]
lappend rows [list [dummy_n] \
    {mai1 unit in_trim in_trim sai vss} {mbi1 unit in_fix in_fix sbi vss} \
    {mao1 unit ca in_trim sao vss}      {mbo1 unit cb in_fix sbo vss} \
    {mbo2 unit cb in_fix sbo vss}       {mao2 unit ca in_trim sao vss} \
    {mbi2 unit in_fix in_fix sbi vss}   {mai2 unit in_trim in_trim sai vss} \
    [dummy_n]]
lappend rows [list [dummy_n] \
    {mao3 unit ca in_trim sao vss}      {mbo3 unit cb in_fix sbo vss} \
    {mai3 unit in_trim in_trim sai vss} {mbi3 unit in_fix in_fix sbi vss} \
    {mbi4 unit in_fix in_fix sbi vss}   {mai4 unit in_trim in_trim sai vss} \
    {mbo4 unit cb in_fix sbo vss}       {mao4 unit ca in_trim sao vss} \
    [dummy_n]]
lappend rows [list [dummy_n] [dummy_n] [dummy_n] \
    {mca1 casn out vcas ca vss} {mcb1 casn pc vcas cb vss} \
    {mcb2 casn pc vcas cb vss}  {mca2 casn out vcas ca vss} \
    [dummy_n] [dummy_n] [dummy_n]]
lappend rows [lrepeat 10 [dummy_p]]
lappend rows [list [dummy_p] \
    {mpi1 pmir xi pb spi vdd} {mpo1 pmir xo pb spo vdd} \
    {mqi1 casp pb pc xi xi}   {mqo1 casp out pc xo xo} \
    {mqo2 casp out pc xo xo}  {mqi2 casp pb pc xi xi} \
    {mpo2 pmir xo pb spo vdd} {mpi2 pmir xi pb spi vdd} \
    [dummy_p]]
lappend rows [lrepeat 10 [dummy_p]]
lappend rows [list {rpi res vdd spi vss} {rb res pb pc vss} {rpo res vdd spo vss}]

proc size_of {kind} {
    lassign $::kinds($kind) generator width length
    if {$kind eq "res"} {
        return [list 2.35 [expr {$length + 5.82}]]
    }
    set ring [expr {[string match pfet* $generator] ? 2.19 : 2.1}]
    return [list [expr {$length + 1.96}] [expr {$width + $ring}]]
}

set pitch 0
set columns 0
foreach row $rows {
    set columns [expr {max($columns, [llength $row])}]
    foreach entry $row {
        set pitch [expr {max($pitch, [lindex [size_of [lindex $entry 1]] 0] + $cell_gap)}]
    }
}

# Tracks in each channel: the lower half serves stubs from the row below
# (drain and gate), the upper half stubs from the row above (source and
# ring), so that stubs from the two sides never meet.
set row_count [llength $rows]
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set lower_nets($channel) {}
    set upper_nets($channel) {}
}
for {set index 0} {$index < $row_count} {incr index} {
    foreach entry [lindex $rows $index] {
        lassign $entry name kind first second third fourth
        set up_nets [expr {$kind eq "res" ? [list $first] : [list $first $second]}]
        set down_nets [expr {$kind eq "res" ? [list $second $third] : [list $third $fourth]}]
        foreach net $up_nets {
            if {$net ni $lower_nets([expr {$index + 1}])} { lappend lower_nets([expr {$index + 1}]) $net }
        }
        foreach net $down_nets {
            if {$net ni $upper_nets($index)} { lappend upper_nets($index) $net }
        }
    }
}

proc track_y {channel net side} {
    set base $::channel_bottom($channel)
    set lower [llength $::lower_nets($channel)]
    if {$side eq "lower"} {
        set position [lsearch $::lower_nets($channel) $net]
    } else {
        set position [expr {$lower + [lsearch $::upper_nets($channel) $net]}]
    }
    return [expr {$base + $::margin + $::track_width / 2 + $position * $::track_pitch}]
}

# Rows and channels from the bottom
set y 0
for {set index 0} {$index < $row_count} {incr index} {
    set channel_bottom($index) $y
    set tracks [expr {[llength $lower_nets($index)] + [llength $upper_nets($index)]}]
    set y [expr {$y + 2 * $margin + max($tracks - 1, 0) * $track_pitch + $track_width}]
    set height 0
    foreach entry [lindex $rows $index] {
        set height [expr {max($height, [lindex [size_of [lindex $entry 1]] 1])}]
    }
    set row_center($index) [expr {$y + $height / 2}]
    set y [expr {$y + $height}]
}
set channel_bottom($row_count) $y

# ----------------------------------------------------------------------------
# Devices and stubs
# ----------------------------------------------------------------------------

set stubs {}
set dummies 0

proc stub {x y channel net side} {
    set target [track_y $channel $net $side]
    rect metal2 [expr {$x - $::stub_width / 2}] [expr {min($y, $target) - 0.16}] \
                [expr {$x + $::stub_width / 2}] [expr {max($y, $target) + 0.16}]
    via1_at $x $y
    via2_at $x $target
    lappend ::stubs [list $channel $side $net $x $target]
}

for {set index 0} {$index < $row_count} {incr index} {
    set row [lindex $rows $index]
    set column 0
    foreach entry $row {
        lassign $entry name kind first second third fourth
        lassign $kinds($kind) generator width length gate_offset
        set width [expr {double($width)}]
        set length [expr {double($length)}]
        if {$name eq "-"} {
            set name "dummy[incr dummies]"
        }
        lassign [size_of $kind] size_x size_y
        set center_x [expr {($column + 0.5) * $pitch}]
        set center_y $row_center($index)

        # The generator puts the lower left of its cell 0.265 um below and
        # left of the box.
        box [snap_um [expr {$center_x - $size_x / 2 + 0.265}]]um \
            [snap_um [expr {$center_y - $size_y / 2 + 0.265}]]um \
            [snap_um [expr {$center_x - $size_x / 2 + 0.265}]]um \
            [snap_um [expr {$center_y - $size_y / 2 + 0.265}]]um
        if {$kind eq "res"} {
            magic::gencell sky130::sky130_fd_pr__$generator $name w $width l $length \
                m 1 nx 1 guard 1 full_metal 1 viagb 100
        } else {
            magic::gencell sky130::sky130_fd_pr__$generator $name w $width l $length \
                nf 1 m 1 guard 1 full_metal 1 viagb 100
        }
        lassign [box values] x1 y1 x2 y2
        set x1 [expr {$x1 / double($grid)}]
        set y1 [expr {$y1 / double($grid)}]
        set x2 [expr {$x2 / double($grid)}]
        set y2 [expr {$y2 / double($grid)}]
        set center_x [expr {($x1 + $x2) / 2}]
        set center_y [expr {($y1 + $y2) / 2}]
        set ring_y [expr {$y1 + 0.265}]

        if {$kind eq "res"} {
            set head [expr {$length / 2 + 1.0}]
            stub $center_x [expr {$center_y + $head}] [expr {$index + 1}] $first lower
            stub $center_x [expr {$center_y - $head}] $index $second upper
            stub [expr {$center_x + 0.65}] $ring_y $index $third upper
        } else {
            set strip [expr {$length / 2 + 0.145}]
            stub [expr {$center_x + $strip}] [expr {$center_y + $width / 4}] [expr {$index + 1}] $first lower
            stub $center_x [expr {$center_y + $width / 2 + $gate_offset}] [expr {$index + 1}] $second lower
            stub [expr {$center_x - $strip}] [expr {$center_y - $width / 4}] $index $third upper
            stub [expr {$center_x + $strip}] $ring_y $index $fourth upper
        }
        incr column
    }
}

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------

set right [expr {$columns * $pitch + 2.0}]
set nets {}
foreach item $stubs {
    lassign $item channel side net x y
    set key "$channel,$side,$net"
    if {![info exists track_left($key)]} {
        set track_left($key) $x
        if {$net ni $nets} { lappend nets $net }
    }
    set track_left($key) [expr {min($track_left($key), $x)}]
    set track_yy($key) $y
}

set ports {vdd vss in_fix in_trim out vg_trim_in vg_trim_out vg_mid vcas}
set spine_order $ports
foreach net [lsort $nets] {
    if {$net ni $ports} { lappend spine_order $net }
}
set position 0
foreach net $spine_order {
    if {$net ni $nets} { continue }
    set spine_x($net) [expr {$right + $position * $spine_pitch}]
    set spine_low($net) 1e9
    set spine_high($net) -1e9
    incr position
}

foreach key [array names track_left] {
    lassign [split $key ,] channel side net
    set y $track_yy($key)
    rect metal3 [expr {$track_left($key) - 0.21}] [expr {$y - $track_width / 2}] \
                [expr {$spine_x($net) + 0.21}] [expr {$y + $track_width / 2}]
    via2_at $spine_x($net) $y
    set spine_low($net) [expr {min($spine_low($net), $y)}]
    set spine_high($net) [expr {max($spine_high($net), $y)}]
}

foreach net [array names spine_x] {
    rect metal2 [expr {$spine_x($net) - 0.2}] [expr {$spine_low($net) - 0.21}] \
                [expr {$spine_x($net) + 0.2}] [expr {$spine_high($net) + 0.21}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 1
foreach net $ports {
    set y $spine_high($net)
    box [snap_um [expr {$spine_x($net) - 0.2}]]um [snap_um [expr {$y - 0.21}]]um \
        [snap_um [expr {$spine_x($net) + 0.2}]]um [snap_um [expr {$y + 0.21}]]um
    label $net c metal2
    port make $index
    incr index
}

select top cell
writeall force
gds write trim_core.gds
quit -noprompt
