proc redzo_cint_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc redzo_cint_pad {layer args} {
    set pad [list $layer]
    foreach value $args {lappend pad [expr {round($value * 1000) / 1000.0}]}
    return $pad
}

proc redzo_cint_draw {x0 y0 prefix} {
    # generator unit geometry
    set unit_width 31.86
    set row_pitch 31.6
    set plate_height 30.4
    set column_pitch 33.06
    # buses and gaps
    set bus 3.0
    set bus_gap 1.5
    set array_gap 2.0
    set link 3.0
    set top_link_x 13.7
    set bottom_link_x [expr {$unit_width - $link}]

    # columns A B B A, top plate net and units
    # Both short columns miss the top row, so the two centroids differ
    # by 1/13 of a column pitch in x only.
    set columns {{vgp 6} {vgn 6} {vgn 7} {vgp 7}}
    set width [expr {3 * $column_pitch + $unit_width}]
    set array_y [expr {$y0 + 2 * $bus + $bus_gap + $array_gap}]
    set array_top [expr {$array_y + 6 * $row_pitch + $plate_height}]
    set height [expr {$array_top - $y0 + $array_gap + 2 * $bus + $bus_gap}]
    set x1 [expr {$x0 + $width}]
    set y1 [expr {$y0 + $height}]

    # top plates to metal4 buses, bottom plates to metal3 buses inside them
    set vgn1 $y0
    set vgn2 [expr {$y0 + $bus}]
    set fbp1 [expr {$vgn2 + $bus_gap}]
    set fbp2 [expr {$fbp1 + $bus}]
    set fbn1 [expr {$array_top + $array_gap}]
    set fbn2 [expr {$fbn1 + $bus}]
    set vgp1 [expr {$y1 - $bus}]
    set vgp2 $y1
    redzo_cint_rect metal4 $x0 $vgn1 $x1 $vgn2
    redzo_cint_rect metal4 $x0 $vgp1 $x1 $vgp2
    redzo_cint_rect metal3 [expr {$x0 + $column_pitch + $bottom_link_x}] $fbp1 $x1 $fbp2
    redzo_cint_rect metal3 [expr {$x0 + $bottom_link_x}] $fbn1 $x1 $fbn2

    set index 0
    foreach column $columns {
        lassign $column top rows
        set cx [expr {$x0 + $index * $column_pitch}]
        set last_y [expr {$array_y + ($rows - 1) * $row_pitch}]
        # generator draws the first unit at the box and the rest below it
        box ${cx}um ${last_y}um ${cx}um ${last_y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${prefix}cint$index \
            w 30 l 30 nx 1 ny $rows bconnect 0 tconnect 1
        # bottom plates joined on metal3
        set bx1 [expr {$cx + $bottom_link_x}]
        set bx2 [expr {$cx + $unit_width}]
        for {set row 0} {$row < $rows - 1} {incr row} {
            set gap_y [expr {$array_y + $row * $row_pitch + $plate_height}]
            redzo_cint_rect metal3 $bx1 $gap_y $bx2 [expr {$gap_y + $row_pitch - $plate_height}]
        }
        set tx1 [expr {$cx + $top_link_x}]
        set tx2 [expr {$tx1 + $link}]
        if {$top eq "vgp"} {
            # up, through the empty slot if any
            set plate_top [expr {$last_y + $plate_height}]
            redzo_cint_rect metal3 $bx1 [expr {$plate_top - 1}] $bx2 $fbn2
            redzo_cint_rect metal4 $tx1 [expr {$plate_top - 1}] $tx2 $y1
        } else {
            redzo_cint_rect metal3 $bx1 $fbp1 $bx2 [expr {$array_y + 1}]
            redzo_cint_rect metal4 $tx1 $y0 $tx2 [expr {$array_y + 1}]
        }
        incr index
    }

    set left_x2 [expr {$x0 + $bus}]
    set right_x1 [expr {$x1 - $bus}]
    return [dict create \
        vgp [list [redzo_cint_pad metal4 $x0 $vgp1 $left_x2 $vgp2] \
                  [redzo_cint_pad metal4 $right_x1 $vgp1 $x1 $vgp2]] \
        vgn [list [redzo_cint_pad metal4 $x0 $vgn1 $left_x2 $vgn2] \
                  [redzo_cint_pad metal4 $right_x1 $vgn1 $x1 $vgn2]] \
        fbn [list [redzo_cint_pad metal3 $right_x1 $fbn1 $x1 $fbn2]] \
        fbp [list [redzo_cint_pad metal3 $right_x1 $fbp1 $x1 $fbp2]] \
        size [lrange [redzo_cint_pad size $width $height] 1 end]]
}
