# run by make layout in build/layout, which holds cs_array.slots from tools/array_plan.py

set pitch_x 5.2
set pitch_y 20.6
set ring_gap 2.4
set cascode_x 1.64
set size 8
set outputs {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0}

# shapes and devices are collected first and drawn once the plan is complete
set shapes {}
set devices {}

proc rect {layer x1 y1 x2 y2} {
    global shapes
    lappend shapes [list $layer $x1 $y1 $x2 $y2]
}

# the generator draws at the origin of its own cell and centres the bounding box there,
# so a one-sided gate contact moves the gate by 0.155 um
proc nfet {x y w l top bottom} {
    global devices
    set name "nfet_w[string map {. p} $w]_l[string map {. p} $l]_t${top}b${bottom}"
    lappend devices [list $name $w $l $top $bottom $x [expr {$y + 0.155 * ($top - $bottom)}]]
}

proc column_x {column} {
    global pitch_x ring_gap size
    if {$column < 0} {return [expr {-$pitch_x - $ring_gap}]}
    if {$column >= $size} {return [expr {$size * $pitch_x + $ring_gap}]}
    return [expr {$column * $pitch_x}]
}

proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

# source and cascode share the middle diffusion strip
proc stack {x y w top bottom} {
    global cascode_x
    nfet $x $y $w 2.2 $top 0
    nfet [expr {$x + $cascode_x}] $y $w 0.5 0 $bottom
}

# substrate tap and source plate on the left of a slot
proc source_side {x y half} {
    rect psd [expr {$x - 2.16}] [expr {$y - 9.0}] [expr {$x - 1.66}] [expr {$y + 9.0}]
    rect psc [expr {$x - 2.0}] [expr {$y - 8.8}] [expr {$x - 1.83}] [expr {$y + 8.8}]
    rect li [expr {$x - 2.0}] [expr {$y - 8.88}] [expr {$x - 1.83}] [expr {$y + 8.88}]
    rect mcon [expr {$x - 2.0}] [expr {$y - 8.8}] [expr {$x - 1.83}] [expr {$y + 8.8}]
    rect m1 [expr {$x - 2.16}] [expr {$y - $half}] [expr {$x - 1.13}] [expr {$y + $half}]
    rect via1 [expr {$x - 2.06}] [expr {$y - 8.9}] [expr {$x - 1.23}] [expr {$y + 8.9}]
}

# drain strip up to met3 at one track
proc drain_exit {x y} {
    rect m1 [expr {$x + 1.92}] [expr {$y - 0.3}] [expr {$x + 2.52}] [expr {$y + 0.3}]
    rect m2 [expr {$x + 1.92}] [expr {$y - 0.3}] [expr {$x + 2.52}] [expr {$y + 0.3}]
    rect via1 [expr {$x + 2.02}] [expr {$y - 0.2}] [expr {$x + 2.42}] [expr {$y + 0.2}]
    rect via2 [expr {$x + 2.02}] [expr {$y - 0.2}] [expr {$x + 2.42}] [expr {$y + 0.2}]
}

proc track_y {track} {
    return [expr {-5.0 + 1.75 * $track}]
}

# slot map
set slot_cell [dict create]
set handle [open cs_array.slots]
foreach line [split [read $handle] "\n"] {
    if {[llength $line] == 3} {
        dict set slot_cell "[lindex $line 0] [lindex $line 1]" [lindex $line 2]
    }
}
close $handle
if {[dict size $slot_cell] != $size * $size} {
    error "cs_array.slots holds [dict size $slot_cell] slots"
}

set bus_index 0
foreach name $outputs {
    dict set bus_x $name [expr {-1.0 + 2.1 * $bus_index}]
    incr bus_index
}
set exits {}
set middles {}
set bus_low [dict create]
set bus_high [dict create]

# slots
for {set column -1} {$column <= $size} {incr column} {
    for {set row -1} {$row <= $size} {incr row} {
        set x [column_x $column]
        set y [row_y $row]
        set key "$column $row"
        if {![dict exists $slot_cell $key]} {
            stack $x $y 18 1 1
            source_side $x $y 9.0
            # ring gates and drains on vss
            rect m1 [expr {$x - 2.16}] [expr {$y + 9.0}] [expr {$x - 1.13}] [expr {$y + 9.16}]
            rect m1 [expr {$x - 2.16}] [expr {$y + 9.16}] [expr {$x + 1.08}] [expr {$y + 9.39}]
            rect m1 [expr {$x - 2.16}] [expr {$y - 9.16}] [expr {$x - 1.13}] [expr {$y - 9.0}]
            rect m1 [expr {$x + 1.92}] [expr {$y - 9.16}] [expr {$x + 2.15}] [expr {$y - 9.0}]
            rect m1 [expr {$x - 2.16}] [expr {$y - 9.39}] [expr {$x + 2.15}] [expr {$y - 9.16}]
            continue
        }
        set cell [dict get $slot_cell $key]
        if {$cell eq "b1b0d"} {
            # 2 lsb, 1 lsb and its dummy on one poly pair
            lappend middles [list s_b1_c${column}r${row} $x [expr {$y + 4.92}]]
            lappend middles [list s_b0_c${column}r${row} $x [expr {$y - 2.275}]]
            lappend middles [list s_dummy_b0_c${column}r${row} $x [expr {$y - 7.195}]]
            stack $x [expr {$y + 4.92}] 9.05 1 0
            stack $x [expr {$y - 2.275}] 4.74 0 0
            stack $x [expr {$y - 7.195}] 4.5 0 1
            foreach gap {0.095 -4.945} {
                rect poly [expr {$x - 1.1}] [expr {$y + $gap}] [expr {$x + 1.1}] [expr {$y + $gap + 0.3}]
                rect poly [expr {$x + 1.39}] [expr {$y + $gap}] [expr {$x + 1.89}] [expr {$y + $gap + 0.3}]
            }
            source_side $x $y 9.445
            rect m1 [expr {$x - 1.08}] [expr {$y + 9.605}] [expr {$x + 1.08}] [expr {$y + 10.1}]
            rect m1 [expr {$x + 1.41}] [expr {$y - 10.1}] [expr {$x + 1.87}] [expr {$y - 9.605}]
            lappend exits [list $x [expr {$y + [track_y 8]}] b1]
            lappend exits [list $x [expr {$y + min([track_y $column], -0.45)}] b0]
            # the dummy drain lands on the lower vss strap
            drain_exit $x [expr {$y - 7.5}]
            continue
        }
        lappend middles [list s_${cell}_c${column}r${row} $x $y]
        stack $x $y 18 1 1
        source_side $x $y 9.0
        rect m1 [expr {$x - 1.08}] [expr {$y + 9.16}] [expr {$x + 1.08}] [expr {$y + 10.1}]
        rect m1 [expr {$x + 1.41}] [expr {$y - 10.1}] [expr {$x + 1.87}] [expr {$y - 9.16}]
        lappend exits [list $x [expr {$y + [track_y $column]}] $cell]
    }
}

# array extent
set left [expr {[column_x -1] - 4.0}]
set right [expr {[column_x $size] + 4.1}]
set bottom [expr {[row_y -1] - 10.4}]
set top [expr {[row_y $size] + 10.4}]

# vss: met2 rail down every column, a met3 strap across every row, met3 spines at both sides
for {set column -1} {$column <= $size} {incr column} {
    set x [column_x $column]
    rect m2 [expr {$x - 2.2}] $bottom [expr {$x - 1.1}] $top
    for {set row -1} {$row <= $size} {incr row} {
        set y [row_y $row]
        rect via2 [expr {$x - 2.06}] [expr {$y - 9.0}] [expr {$x - 1.23}] [expr {$y - 6.1}]
    }
}
for {set row -1} {$row <= $size} {incr row} {
    set y [row_y $row]
    rect m3 $left [expr {$y - 9.2}] $right [expr {$y - 5.9}]
}
rect m3 $left $bottom [expr {$left + 1.5}] $top
rect m3 [expr {$right - 1.5}] $bottom $right $top

# vbn and vcasn: met1 straps along each row, met2 ties in the gaps beside the ring columns
set gap_left [expr {[column_x 0] - 2.2}]
set gap_right [expr {[column_x [expr {$size - 1}]] + 2.52}]
set ties [dict create \
    vbn [list [expr {$gap_left - 2.75}] [expr {$gap_right + 1.73}]] \
    vcasn [list [expr {$gap_left - 1.4}] [expr {$gap_right + 0.48}]]]
dict for {net pair} $ties {
    foreach tie $pair {
        rect m2 $tie $bottom [expr {$tie + 0.6}] $top
    }
}
for {set row 0} {$row < $size} {incr row} {
    set y [row_y $row]
    foreach {net low high} [list vbn 9.6 10.1 vcasn -10.1 -9.6] {
        set pair [dict get $ties $net]
        rect m1 [lindex $pair 0] [expr {$y + $low}] [expr {[lindex $pair 1] + 0.6}] [expr {$y + $high}]
        foreach tie $pair {
            rect m1 $tie [expr {$y + $low - 0.1}] [expr {$tie + 0.6}] [expr {$y + $high + 0.1}]
            rect via1 [expr {$tie + 0.1}] [expr {$y + $low + 0.05}] [expr {$tie + 0.5}] [expr {$y + $high - 0.05}]
        }
    }
}

# tails: met3 from each drain to the cell's met4 bus, which spans only its own quarters
foreach exit $exits {
    lassign $exit x y name
    set bus [dict get $bus_x $name]
    drain_exit $x $y
    rect m3 [expr {min($x + 1.92, $bus - 0.25)}] [expr {$y - 0.25}] [expr {max($x + 2.52, $bus + 0.25)}] [expr {$y + 0.25}]
    rect via3 [expr {$bus - 0.16}] [expr {$y - 0.16}] [expr {$bus + 0.16}] [expr {$y + 0.16}]
    if {![dict exists $bus_low $name] || $y < [dict get $bus_low $name]} {dict set bus_low $name $y}
    if {![dict exists $bus_high $name] || $y > [dict get $bus_high $name]} {dict set bus_high $name $y}
}
dict for {name x} $bus_x {
    rect m4 [expr {$x - 0.25}] [expr {[dict get $bus_low $name] - 0.25}] [expr {$x + 0.25}] [expr {[dict get $bus_high $name] + 0.25}]
}

# devices from the kit's generator, placed and then flattened into cs_array
foreach device $devices {
    lassign $device name w l top_contact bottom_contact
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        load $name
        sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] \
            [dict create w $w l $l nf 1 m 1 guard 0 full_metal 1 topc $top_contact botc $bottom_contact]]
    }
}
cellname create cs_array_devices
load cs_array_devices
foreach device $devices {
    lassign $device name w l top_contact bottom_contact x y
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $name child 0 0 parent ${x}um ${y}um
}
select top cell
flatten cs_array
load cs_array
foreach shape $shapes {
    lassign $shape layer x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# the middle diffusion of every quarter carries its schematic name, so benches can probe it
foreach middle $middles {
    lassign $middle name x y
    set x [expr {$x + 1.245}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c ndiff
}

# ports: supplies and bias at the array edge, tails at the top of their buses
set index 1
proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}
foreach {net} {vbn vcasn} {
    set pair [dict get $ties $net]
    pin $net m2 [lindex $pair 0] [expr {$top - 1.0}] [expr {[lindex $pair 0] + 0.6}] $top $index
    pin $net m2 [lindex $pair 1] [expr {$top - 1.0}] [expr {[lindex $pair 1] + 0.6}] $top 0
    incr index
}
pin vss m3 $left [expr {$top - 1.0}] [expr {$left + 1.5}] $top $index
pin vss m3 [expr {$right - 1.5}] [expr {$top - 1.0}] $right $top 0
incr index
foreach name $outputs {
    set x [dict get $bus_x $name]
    set high [expr {[dict get $bus_high $name] + 0.25}]
    pin i_$name m4 [expr {$x - 0.25}] [expr {$high - 1.0}] [expr {$x + 0.25}] $high $index
    incr index
}

select top cell
save cs_array
gds write cs_array.gds
extract all
quit -noprompt
