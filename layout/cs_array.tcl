# run by make layout in build/layout, which holds cs_array.slots from tools/array_plan.py

set pitch_x 5.2
set pitch_y 20.6
set ring_gap 2.4
set cascode_x 1.64
set columns 16
set rows 4
set outputs {t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b3 b2 b1 b0}

# met3 tracks above a slot's centre
set exit_track -4.1
set split_exits {b1 9.0 b0 -3.1}
set join_tracks {
    1 -3.1 1 -1.6 1 -0.1 1 1.4 1 2.9 1 4.4 1 5.9 1 7.4 1 8.9
    2 -1.6 2 -0.1 2 1.4 2 2.9 2 4.4 2 5.9 2 7.4
}

# met4 lanes across a column, the first over the cascode drains
set lanes {2.22 1.32 0.42 -0.48}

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
    global pitch_x ring_gap columns
    if {$column < 0} {return [expr {-$pitch_x - $ring_gap}]}
    if {$column >= $columns} {return [expr {$columns * $pitch_x + $ring_gap}]}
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

# drain strip up to met3
proc drain_exit {x y} {
    rect m1 [expr {$x + 1.92}] [expr {$y - 0.3}] [expr {$x + 2.52}] [expr {$y + 0.3}]
    rect m2 [expr {$x + 1.92}] [expr {$y - 0.3}] [expr {$x + 2.52}] [expr {$y + 0.3}]
    rect via1 [expr {$x + 2.02}] [expr {$y - 0.2}] [expr {$x + 2.42}] [expr {$y + 0.2}]
    rect via2 [expr {$x + 2.02}] [expr {$y - 0.2}] [expr {$x + 2.42}] [expr {$y + 0.2}]
}

# one side of the substrate guard ring, from corner to corner of its centre line
proc guard {x1 y1 x2 y2} {
    foreach {layer half} {psd 0.25 psc 0.085 li 0.165 mcon 0.085 m1 0.5} {
        if {$y1 == $y2} {
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        } else {
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        }
    }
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
if {[dict size $slot_cell] != $columns * $rows} {
    error "cs_array.slots holds [dict size $slot_cell] slots"
}

set exits {}
set middles {}

# slots
for {set column -1} {$column <= $columns} {incr column} {
    for {set row -1} {$row <= $rows} {incr row} {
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
            foreach {bit track} $split_exits {
                lappend exits [list $column $x [expr {$y + $track}] $bit]
            }
            # the dummy drain lands on the vss strap
            drain_exit $x [expr {$y - 7.5}]
            continue
        }
        lappend middles [list s_${cell}_c${column}r${row} $x $y]
        stack $x $y 18 1 1
        source_side $x $y 9.0
        rect m1 [expr {$x - 1.08}] [expr {$y + 9.16}] [expr {$x + 1.08}] [expr {$y + 10.1}]
        rect m1 [expr {$x + 1.41}] [expr {$y - 10.1}] [expr {$x + 1.87}] [expr {$y - 9.16}]
        lappend exits [list $column $x [expr {$y + $exit_track}] $cell]
    }
}

# array extent inside the guard ring, and the outline with the vss frame
set left [expr {[column_x -1] - 4.0}]
set right [expr {[column_x $columns] + 4.1}]
set bottom [expr {[row_y -1] - 10.4}]
set top [expr {[row_y $rows] + 10.4}]
set frame 3.0
set outer_left [expr {$left - $frame}]
set outer_right [expr {$right + $frame}]
set outer_bottom [expr {$bottom - $frame}]
set outer_top [expr {$top + $frame}]

# guard ring under the frame
set ring_left [expr {$left - 0.75}]
set ring_right [expr {$right + 0.75}]
set ring_bottom [expr {$bottom - 0.75}]
set ring_top [expr {$top + 0.75}]
guard $ring_left $ring_bottom $ring_left $ring_top
guard $ring_right $ring_bottom $ring_right $ring_top
guard $ring_left $ring_bottom $ring_right $ring_bottom
guard $ring_left $ring_top $ring_right $ring_top

# vss: a met3 frame, a met3 strap across every row, a met2 rail down every column
rect m3 $outer_left $outer_bottom $left $outer_top
rect m3 $right $outer_bottom $outer_right $outer_top
rect m3 $left $outer_bottom $right $bottom
rect m3 $left $top $right $outer_top
for {set row -1} {$row <= $rows} {incr row} {
    set y [row_y $row]
    rect m3 $left [expr {$y - 9.9}] $right [expr {$y - 5.1}]
}
for {set column -1} {$column <= $columns} {incr column} {
    set x [column_x $column]
    rect m2 [expr {$x - 2.2}] [expr {$outer_bottom + 0.3}] [expr {$x - 1.1}] [expr {$outer_top - 0.3}]
    for {set row -1} {$row <= $rows} {incr row} {
        set y [row_y $row]
        rect via2 [expr {$x - 2.06}] [expr {$y - 9.6}] [expr {$x - 1.23}] [expr {$y - 5.4}]
    }
    foreach {low high} [list [expr {$outer_bottom + 0.45}] [expr {$bottom - 1.4}] [expr {$top + 1.4}] [expr {$outer_top - 0.45}]] {
        rect via2 [expr {$x - 2.06}] $low [expr {$x - 1.23}] $high
    }
    foreach y [list $ring_bottom $ring_top] {
        rect via1 [expr {$x - 2.06}] [expr {$y - 0.3}] [expr {$x - 1.23}] [expr {$y + 0.3}]
    }
}
foreach x [list $ring_left $ring_right] {
    rect m2 [expr {$x - 0.5}] [expr {$bottom - 0.6}] [expr {$x + 0.5}] [expr {$top + 0.6}]
    rect via1 [expr {$x - 0.35}] [expr {$bottom + 0.5}] [expr {$x + 0.35}] [expr {$top - 0.5}]
    rect via2 [expr {$x - 0.35}] [expr {$bottom + 0.5}] [expr {$x + 0.35}] [expr {$top - 0.5}]
}

# vbn and vcasn: met1 straps along each core row, met2 ties in the gaps beside the ring columns
set gap_left [expr {[column_x 0] - 2.2}]
set gap_right [expr {[column_x [expr {$columns - 1}]] + 2.52}]
set ties [dict create \
    vbn [list [expr {$gap_left - 2.75}] [expr {$gap_right + 1.73}]] \
    vcasn [list [expr {$gap_left - 1.4}] [expr {$gap_right + 0.48}]]]
dict for {net pair} $ties {
    foreach tie $pair {
        rect m2 $tie $bottom [expr {$tie + 0.6}] $outer_top
    }
}
for {set row 0} {$row < $rows} {incr row} {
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

# tails: each column gives its tails met4 lanes in the order of their lowest exit
set lane_of [dict create]
set low_of [dict create]
set high_of [dict create]
foreach exit [lsort -real -index 2 $exits] {
    lassign $exit column x y name
    set key "$column $name"
    if {![dict exists $lane_of $key]} {
        set used [llength [lsearch -all -glob [dict keys $lane_of] "$column *"]]
        dict set lane_of $key [expr {$x + [lindex $lanes $used]}]
        dict set low_of $key $y
    }
    dict set high_of $key $y
    set lane [dict get $lane_of $key]
    drain_exit $x $y
    rect m3 [expr {min($x + 1.92, $lane - 0.25)}] [expr {$y - 0.25}] [expr {$x + 2.52}] [expr {$y + 0.25}]
    rect via3 [expr {$lane - 0.16}] [expr {$y - 0.16}] [expr {$lane + 0.16}] [expr {$y + 0.16}]
}

# a met3 join across the array for every tail in two columns
set joins $join_tracks
foreach name $outputs {
    set keys [lsort -dictionary [lsearch -all -inline -glob [dict keys $lane_of] "* $name"]]
    if {[llength $keys] < 2} {continue}
    set joins [lassign $joins join_row track]
    set y [expr {[row_y $join_row] + $track}]
    set first [dict get $lane_of [lindex $keys 0]]
    set last [dict get $lane_of [lindex $keys end]]
    rect m3 [expr {min($first, $last) - 0.25}] [expr {$y - 0.25}] [expr {max($first, $last) + 0.25}] [expr {$y + 0.25}]
    foreach key $keys {
        set lane [dict get $lane_of $key]
        rect via3 [expr {$lane - 0.16}] [expr {$y - 0.16}] [expr {$lane + 0.16}] [expr {$y + 0.16}]
        dict set low_of $key [expr {min([dict get $low_of $key], $y)}]
        dict set high_of $key [expr {max([dict get $high_of $key], $y)}]
    }
}

# met4 buses; the leftmost of each tail runs up to its pin at the top edge
set pin_key [dict create]
foreach key [lsort -dictionary [dict keys $lane_of]] {
    if {![dict exists $pin_key [lindex $key 1]]} {dict set pin_key [lindex $key 1] $key}
}
dict for {key lane} $lane_of {
    set high [expr {[dict get $high_of $key] + 0.25}]
    if {[dict get $pin_key [lindex $key 1]] eq $key} {set high $outer_top}
    rect m4 [expr {$lane - 0.25}] [expr {[dict get $low_of $key] - 0.25}] [expr {$lane + 0.25}] $high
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

# ports: bias at the top of the ties, vss on all four sides of the frame, tails at the top edge
proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
set index 1
foreach {net} {vbn vcasn} {
    foreach tie [dict get $ties $net] {
        pin $net m2 $tie [expr {$outer_top - 1.0}] [expr {$tie + 0.6}] $outer_top $index
    }
    incr index
}
pin vss m3 $outer_left $outer_bottom $left $outer_top $index
pin vss m3 $right $outer_bottom $outer_right $outer_top $index
pin vss m3 $left $outer_bottom $right $bottom $index
pin vss m3 $left $top $right $outer_top $index
incr index
foreach name $outputs {
    set lane [dict get $lane_of [dict get $pin_key $name]]
    pin i_$name m4 [expr {$lane - 0.25}] [expr {$outer_top - 1.0}] [expr {$lane + 0.25}] $outer_top $index
    incr index
}

select top cell
save cs_array
gds write cs_array.gds
extract all
quit -noprompt
