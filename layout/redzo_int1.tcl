# Usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/redzo_int1.tcl
# Writes build/gds/redzo_int1.gds. Coordinates are microns.

set here [file dirname [file normalize [info script]]]
source [file join $here redzo_rzdac.tcl]
source [file join $here redzo_cint.tcl]
source [file join $here redzo_ota1.tcl]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Vias from metal2 up to the given top metal, centred on (x, y)
proc stack {x y top} {
    foreach via {via2 via3} metal {metal3 metal4} {
        box [expr {$x - 0.3}]um [expr {$y - 0.3}]um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
        sky130::${via}_draw
        if {$metal eq $top} break
    }
}

# Vertical wire of width 1 at x, between y1 and y2
proc vertical {layer x y1 y2} {
    rect $layer [expr {$x - 0.5}] [expr {min($y1, $y2) - 0.5}] [expr {$x + 0.5}] [expr {max($y1, $y2) + 0.5}]
}

proc horizontal {layer y x1 x2} {
    rect $layer [expr {min($x1, $x2) - 0.5}] [expr {$y - 0.5}] [expr {max($x1, $x2) + 0.5}] [expr {$y + 0.5}]
}

proc pad {pads net {index 0}} {
    return [lindex [dict get $pads $net] $index]
}

proc middle {pad} {
    lassign $pad layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# From a capacitor pad along its own layer to the vertical at x, down or up to the
# amplifier pad's height, and into that pad on metal2.
proc channel_route {cap_pad ota_pad x layer} {
    lassign [middle $cap_pad] cap_x cap_y
    lassign [middle $ota_pad] ota_x ota_y
    horizontal $layer $cap_y $cap_x $x
    vertical $layer $x $cap_y $ota_y
    stack $x $ota_y $layer
    horizontal metal2 $ota_y $x $ota_x
    return $ota_y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
}

load redzo_int1
snap internal

# FLOORPLAN
# Resistor array and switches, capacitor array and amplifier, left to right between a
# vcm line and the vss rail below and the vdd rail above.
set base 16.0
set gap_left 12.0
set gap_right 16.0
set rzdac [redzo_rzdac_draw 0 $base xdac_]
set cint_x [expr {[lindex [dict get $rzdac size] 0] + $gap_left}]
set cint [redzo_cint_draw $cint_x $base xcint_]
set ota_x [expr {$cint_x + [lindex [dict get $cint size] 0] + $gap_right}]
set ota [redzo_ota1_draw $ota_x $base xota_]
set width [expr {$ota_x + [lindex [dict get $ota size] 0]}]
set top [expr {$base + max([lindex [dict get $rzdac size] 1], [lindex [dict get $cint size] 1], [lindex [dict get $ota size] 1])}]
set height [expr {$top + 11.0}]

# RAILS
set vss_low 8.0
set vss_high 14.0
set vdd_low [expr {$top + 3.0}]
set vdd_high [expr {$top + 9.0}]
rect metal2 0 $vss_low $width $vss_high
rect metal2 0 $vdd_low $width $vdd_high

lassign [pad $rzdac vss] layer x1 y1 x2 y2
rect metal3 $x1 [expr {$vss_low + 1}] $x2 $y2
box ${x1}um [expr {$vss_low + 1}]um ${x2}um [expr {$vss_high - 1}]um
sky130::via2_draw
lassign [pad $rzdac vdd] layer x1 y1 x2 y2
rect metal3 $x1 $y1 $x2 [expr {$vdd_high - 1}]
box ${x1}um [expr {$vdd_low + 1}]um ${x2}um [expr {$vdd_high - 1}]um
sky130::via2_draw
lassign [pad $ota vss] layer x1 y1 x2 y2
rect metal2 [expr {$x1 + 10}] $vss_low [expr {$x2 - 10}] $y2
lassign [pad $ota vdd] layer x1 y1 x2 y2
rect metal2 [expr {$x1 + 10}] $y1 [expr {$x2 - 10}] $vdd_high

# VCM LINE
# metal3 under the vss rail, from the DAC's switches to the amplifier's CMFB
set vcm_y 3.0
lassign [middle [pad $rzdac vcm 1]] x y
vertical metal4 $x $vcm_y $y
box [expr {$x - 0.5}]um [expr {$vcm_y - 0.5}]um [expr {$x + 0.5}]um [expr {$vcm_y + 0.5}]um
sky130::via3_draw
lassign [middle [pad $ota vcm]] ota_vcm_x y
vertical metal3 $ota_vcm_x $vcm_y $y
horizontal metal3 $vcm_y $x $ota_vcm_x

# VIRTUAL GROUNDS, LEFT CHANNEL
# vgp rises to the capacitors' top bus and on to its port on the top edge, vgn falls to
# their bottom bus and on to its port on the bottom edge.
set left_vgp_x [expr {$cint_x - $gap_left + 2.0}]
set left_vgn_x [expr {$cint_x - $gap_left + 5.5}]
lassign [middle [pad $rzdac vgp]] x y
horizontal metal2 $y $x $left_vgp_x
stack $left_vgp_x $y metal4
lassign [middle [pad $cint vgp 0]] x cap_vgp_y
vertical metal4 $left_vgp_x $y $height
horizontal metal4 $cap_vgp_y $left_vgp_x $x
lassign [middle [pad $rzdac vgn]] x y
horizontal metal2 $y $x $left_vgn_x
stack $left_vgn_x $y metal4
lassign [middle [pad $cint vgn 0]] x cap_vgn_y
vertical metal4 $left_vgn_x 0 $y
horizontal metal4 $cap_vgn_y $left_vgn_x $x

# RIGHT CHANNEL
# From left to right: vgn, fbp, fbn and vgp verticals between the capacitors and the
# amplifier's input and sense pads.
set channel [expr {$ota_x - $gap_right}]
set vgn_x [expr {$channel + 2.0}]
set fbp_x [expr {$channel + 5.0}]
set fbn_x [expr {$channel + 8.0}]
set vgp_x [expr {$channel + 11.0}]

channel_route [pad $cint vgn 1] [pad $ota inn] $vgn_x metal4
channel_route [pad $cint vgp 1] [pad $ota inp] $vgp_x metal4
set senn_y [channel_route [pad $cint fbn] [pad $ota senn] $fbn_x metal3]
vertical metal3 $fbn_x $senn_y $height
set senp_y [channel_route [pad $cint fbp] [pad $ota senp] $fbp_x metal3]
stack $fbp_x $senp_y metal4
vertical metal4 $fbp_x 0 $senp_y

# BIAS INPUT
lassign [middle [pad $ota ib]] x y
vertical metal3 $x 0 $y

# PORTS
# Every port is a labelled piece of metal on the edge of the core.
foreach net {inp inn refp refn vcm dp40 dn40 rz40 dp160 dn160 rz160} {
    lassign [pad $rzdac $net] layer x1 y1 x2 y2
    pin $net $layer $x1 $y1 $x2 $y2
}
foreach net {outp outn} {
    lassign [pad $ota $net] layer x1 y1 x2 y2
    pin $net $layer [expr {$x2 - 1}] $y1 $x2 $y2
}
pin vss metal2 0 $vss_low 1 $vss_high
pin vdd metal2 0 $vdd_low 1 $vdd_high
pin vgp metal4 [expr {$left_vgp_x - 0.5}] [expr {$height - 1}] [expr {$left_vgp_x + 0.5}] [expr {$height + 0.5}]
pin vgn metal4 [expr {$left_vgn_x - 0.5}] -0.5 [expr {$left_vgn_x + 0.5}] 1
pin fbp metal4 [expr {$fbp_x - 0.5}] -0.5 [expr {$fbp_x + 0.5}] 1
pin fbn metal3 [expr {$fbn_x - 0.5}] [expr {$height - 1}] [expr {$fbn_x + 0.5}] [expr {$height + 0.5}]
lassign [middle [pad $ota ib]] x y
pin ib metal3 [expr {$x - 0.5}] -0.5 [expr {$x + 0.5}] 1

select top cell
puts "core [format %.2f $width] x [format %.2f [expr {$height + 0.5}]] um"
file mkdir build/gds
gds write build/gds/redzo_int1.gds
puts "layout written"
quit -noprompt
