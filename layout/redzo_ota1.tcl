# Coordinates are microns from the part's lower-left corner; the procs below add the origin.

proc redzo_ota1_rect {layer x1 y1 x2 y2} {
    upvar #0 redzo_ota1_origin o
    box [expr {$x1 + [lindex $o 0]}]um [expr {$y1 + [lindex $o 1]}]um \
        [expr {$x2 + [lindex $o 0]}]um [expr {$y2 + [lindex $o 1]}]um
    paint $layer
}

# kind: mcon, via1, via2 or via3, drawn by the kit's helpers
proc redzo_ota1_via {kind x1 y1 x2 y2} {
    upvar #0 redzo_ota1_origin o
    box [expr {$x1 + [lindex $o 0]}]um [expr {$y1 + [lindex $o 1]}]um \
        [expr {$x2 + [lindex $o 0]}]um [expr {$y2 + [lindex $o 1]}]um
    sky130::${kind}_draw
}

# via1 up to via3 on one spot
proc redzo_ota1_stack {x1 y1 x2 y2 top} {
    foreach kind {via1 via2 via3} {
        redzo_ota1_via $kind $x1 $y1 $x2 $y2
        if {$kind eq $top} break
    }
}

# Instance names carry the prefix: gencell on an existing name would change that instance.
proc redzo_ota1_gen {name dev x y params} {
    upvar #0 redzo_ota1_origin o
    upvar #0 redzo_ota1_prefix prefix
    set name $prefix$name
    box [expr {$x + [lindex $o 0]}]um [expr {$y + [lindex $o 1]}]um \
        [expr {$x + [lindex $o 0]}]um [expr {$y + [lindex $o 1]}]um
    eval [list magic::gencell sky130::$dev $name] $params
}

# MOS centred at (cx, cy); the generator puts its ring box corner at the box
proc redzo_ota1_mos {name dev cx cy w l nf {params {}}} {
    set ring [expr {[string match *pfet* $dev] ? 0.83 : 0.785}]
    set x [expr {$cx - $nf * ($l + 0.29) / 2.0 - 0.57}]
    set y [expr {$cy - $w / 2.0 - $ring}]
    redzo_ota1_gen $name $dev $x $y [concat [list w $w l $l nf $nf] $params]
}

proc redzo_ota1_sx {cx l nf i} {
    expr {$cx + ($i - $nf / 2.0) * ($l + 0.29)}
}

proc redzo_ota1_fx {cx l nf j} {
    expr {$cx + ($j + 0.5 - $nf / 2.0) * ($l + 0.29)}
}

# metal1 over the gate contacts of fingers j1..j2, widened outward for via1;
# returns the bar's y range
proc redzo_ota1_gate {cx cy w l nf j1 j2 side pfet {x1 {}} {x2 {}}} {
    set g [expr {$pfet ? 0.205 : 0.16}]
    set hw [expr {$w / 2.0}]
    if {$x1 eq {}} {set x1 [expr {[redzo_ota1_fx $cx $l $nf $j1] - $l / 2.0 + 0.02}]}
    if {$x2 eq {}} {set x2 [expr {[redzo_ota1_fx $cx $l $nf $j2] + $l / 2.0 - 0.02}]}
    if {$side eq "top"} {
        set ya [expr {$cy + $hw + $g}]
        set yb [expr {$ya + 0.53}]
    } else {
        set yb [expr {$cy - $hw - $g}]
        set ya [expr {$yb - 0.53}]
    }
    redzo_ota1_rect metal1 $x1 $ya $x2 $yb
    list $ya $yb
}

# diode: fill metal1 from the end of stripe i to the gate bar
proc redzo_ota1_diode {cx cy w l nf i side pfet} {
    set g [expr {$pfet ? 0.205 : 0.16}]
    set x [redzo_ota1_sx $cx $l $nf $i]
    set hw [expr {$w / 2.0}]
    if {$side eq "top"} {
        redzo_ota1_rect metal1 [expr {$x - 0.115}] [expr {$cy + $hw - 0.1}] [expr {$x + 0.115}] [expr {$cy + $hw + $g + 0.1}]
    } else {
        redzo_ota1_rect metal1 [expr {$x - 0.115}] [expr {$cy - $hw - $g - 0.1}] [expr {$x + 0.115}] [expr {$cy - $hw + 0.1}]
    }
}

# metal2 strap from xa to xb, y1..y2, with via1 on the listed stripes
proc redzo_ota1_strap {cx l nf stripes xa xb y1 y2} {
    redzo_ota1_rect metal2 $xa $y1 $xb $y2
    foreach i $stripes {
        set x [redzo_ota1_sx $cx $l $nf $i]
        redzo_ota1_via via1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
}

proc redzo_ota1_draw {x0 y0 prefix} {
    global redzo_ota1_origin redzo_ota1_prefix
    set redzo_ota1_origin [list $x0 $y0]
    set redzo_ota1_prefix $prefix
    set W 228.0
    set H 182.0

    # SUPPLY RAILS
    redzo_ota1_rect metal2 22.0 0.0 $W 4.0
    redzo_ota1_rect metal2 22.0 178.5 $W $H

    # CMFB SENSE RESISTORS
    # Bars 0 and 9 are dummies; the chain runs senp, bars 1-8, senn with cms between bars 4 and 5.
    set rx 11.04
    set ry 90.15
    redzo_ota1_gen xrs sky130_fd_pr__res_high_po_1p41 [expr {$rx - 9.775}] [expr {$ry - 88.885}] \
        {l 172.475 nx 10 viagb 100 viagt 100}
    set bot1 [expr {$ry - 88.29}]
    set bot2 [expr {$ry - 86.185}]
    set top1 [expr {$ry + 86.185}]
    set top2 [expr {$ry + 88.29}]
    for {set i 0} {$i < 10} {incr i} {set bx($i) [expr {$rx + ($i - 4.5) * 1.89}]}
    foreach {a b} {1 2 3 4 5 6 7 8} {
        redzo_ota1_rect metal1 [expr {$bx($a) - 0.655}] $top1 [expr {$bx($b) + 0.655}] $top2
    }
    foreach {a b} {2 3 4 5 6 7} {
        redzo_ota1_rect metal1 [expr {$bx($a) - 0.655}] $bot1 [expr {$bx($b) + 0.655}] $bot2
    }
    foreach i {0 9} {
        redzo_ota1_rect metal1 [expr {$bx($i) - 0.6}] [expr {$ry - 88.9}] [expr {$bx($i) + 0.6}] [expr {$bot1 + 0.2}]
        redzo_ota1_rect metal1 [expr {$bx($i) - 0.6}] [expr {$top2 - 0.2}] [expr {$bx($i) + 0.6}] [expr {$ry + 88.9}]
    }
    # ring to vss rail
    redzo_ota1_via via1 19.2 [expr {$ry - 88.885 - 0.13}] 20.0 [expr {$ry - 88.885 + 0.13}]
    redzo_ota1_rect metal2 19.1 0.5 22.5 1.6
    # senp: pad, and stack up to the CSP top plate
    redzo_ota1_rect metal2 0.0 2.0 [expr {$bx(1) + 0.6}] 3.8
    redzo_ota1_stack [expr {$bx(1) - 0.35}] 2.2 [expr {$bx(1) + 0.35}] 3.6 via3
    redzo_ota1_rect metal4 [expr {$bx(1) - 0.55}] 2.0 [expr {$bx(1) + 0.55}] 20.5
    # senn: pad, and stack up to the CSN top plate
    redzo_ota1_stack [expr {$bx(8) - 0.3}] 2.2 [expr {$bx(8) + 0.3}] 3.6 via3
    redzo_ota1_rect metal2 [expr {$bx(8) - 0.5}] 2.1 [expr {$bx(8) + 0.5}] 9.5
    redzo_ota1_rect metal2 0.0 8.0 [expr {$bx(8) + 0.5}] 9.5
    redzo_ota1_rect metal4 [expr {$bx(8) - 0.5}] 2.0 [expr {$bx(8) + 0.5}] 11.0
    # cms: stack on the bar 4-5 jumper
    set xc [expr {($bx(4) + $bx(5)) / 2.0}]
    redzo_ota1_via via1 [expr {$xc - 0.4}] 2.2 [expr {$xc + 0.4}] 3.6
    redzo_ota1_via via2 [expr {$xc - 0.4}] 2.2 [expr {$xc + 0.4}] 3.6
    redzo_ota1_rect metal3 [expr {$xc - 0.55}] 2.1 [expr {$xc + 0.55}] 6.8
    redzo_ota1_rect metal3 [expr {$xc - 0.55}] 5.5 24.5 6.8

    # CMFB CAPACITORS
    foreach {name cx} {xcsn 30.0 xcsp 44.0} {
        redzo_ota1_gen $name sky130_fd_pr__cap_mim_m3_1 [expr {$cx - 6.52}] [expr {12.0 - 5.79}] {w 11.18 l 11.18}
    }
    redzo_ota1_rect metal3 36.4 6.21 37.6 17.79
    redzo_ota1_rect metal4 [expr {$bx(8) - 0.5}] 9.5 24.5 11.0
    redzo_ota1_rect metal4 40.0 17.0 46.0 20.5
    redzo_ota1_rect metal4 [expr {$bx(1) - 0.55}] 19.0 46.0 20.5
    redzo_ota1_rect metal3 50.4 7.9 55.2 9.2

    # BOTTOM ROW: CMFB AMPLIFIER, BIAS, TAIL
    # xmc: fingers XMC1 XMC2 XMC2 XMC1; stripes cmctl cmtail vdd cmtail cmctl
    set c 58.0; set y 11.5
    redzo_ota1_mos xmc sky130_fd_pr__nfet_01v8_lvt $c $y 5 2 4
    redzo_ota1_gate $c $y 5 2 4 1 2 top 0
    redzo_ota1_via via1 56.3 14.2 57.1 14.65
    redzo_ota1_rect metal2 55.9 14.16 57.3 14.74
    redzo_ota1_via via2 56.2 14.2 57.0 14.7
    redzo_ota1_rect metal3 56.0 0.0 57.0 14.74
    foreach j {0 3} {
        set fx [redzo_ota1_fx $c 2 4 $j]
        redzo_ota1_gate $c $y 5 2 4 $j $j bot 0
        redzo_ota1_via via1 [expr {$fx - 0.4}] 8.3 [expr {$fx + 0.4}] 8.8
    }
    redzo_ota1_rect metal2 54.1 8.26 61.9 8.84
    redzo_ota1_via via2 54.3 8.33 54.9 8.77
    redzo_ota1_strap $c 2 4 {0 4} 53.1 62.9 9.2 10.4
    redzo_ota1_strap $c 2 4 {1 3} 55.4 60.6 11.0 12.2
    redzo_ota1_strap $c 2 4 {2} 57.6 58.4 12.8 13.7
    redzo_ota1_via via2 57.7 12.85 58.3 13.65
    redzo_ota1_rect metal3 57.5 12.8 58.5 133.74
    redzo_ota1_via via2 59.9 11.05 60.7 12.15
    redzo_ota1_rect metal3 59.8 11.0 60.8 18.2
    redzo_ota1_via via2 59.9 17.25 60.7 18.15
    redzo_ota1_via via2 62.2 9.25 63.0 10.35
    redzo_ota1_rect metal3 62.1 9.2 63.1 16.6
    redzo_ota1_via via2 62.2 15.65 63.0 16.55

    # xmb: XMB0 XMB1 XMB2 XMC5 in pairs; drains ib biasp pbias2 cmtail
    set c 74.38; set y 12.0
    redzo_ota1_mos xmb sky130_fd_pr__nfet_01v8 $c $y 4 2 8
    redzo_ota1_gate $c $y 4 2 8 0 7 top 0
    redzo_ota1_diode $c $y 4 2 8 1 top 0
    redzo_ota1_strap $c 2 8 {0 2 4 6 8} 65.0 83.8 10.2 11.2
    redzo_ota1_rect metal2 74.0 4.0 75.0 11.2
    foreach i {3 5 7} {
        set x [redzo_ota1_sx $c 2 8 $i]
        redzo_ota1_via via1 [expr {$x - 0.13}] 12.4 [expr {$x + 0.13}] 13.6
        redzo_ota1_via via2 [expr {$x - 0.3}] 12.4 [expr {$x + 0.3}] 13.6
    }
    # ib pad, gate strap shared with XM5A
    redzo_ota1_rect metal2 65.4 14.16 96.0 14.74
    foreach x {66.0 68.5 71.0 73.3 75.6 78.0 80.3 82.6} {
        redzo_ota1_via via1 [expr {$x - 0.3}] 14.2 [expr {$x + 0.3}] 14.65
    }
    redzo_ota1_via via2 67.1 14.2 67.9 14.7
    redzo_ota1_rect metal3 67.0 0.0 68.0 14.74

    # xm5a: stripes vss tail vss tail vss
    set c 90.76; set y 11.25
    redzo_ota1_mos xm5a sky130_fd_pr__nfet_01v8 $c $y 5.5 2 4
    redzo_ota1_gate $c $y 5.5 2 4 0 3 top 0
    foreach x {87.3 89.6 91.9 94.2} {
        redzo_ota1_via via1 [expr {$x - 0.3}] 14.2 [expr {$x + 0.3}] 14.65
    }
    redzo_ota1_strap $c 2 4 {0 2 4} 85.9 95.6 8.8 10.0
    redzo_ota1_rect metal2 90.3 4.0 91.2 10.0
    foreach i {1 3} {
        set x [redzo_ota1_sx $c 2 4 $i]
        redzo_ota1_via via1 [expr {$x - 0.13}] 11.5 [expr {$x + 0.13}] 13.5
        redzo_ota1_via via2 [expr {$x - 0.3}] 11.5 [expr {$x + 0.3}] 13.5
        redzo_ota1_rect metal3 [expr {$x - 0.5}] 11.4 [expr {$x + 0.5}] 84.0
        redzo_ota1_via via2 [expr {$x - 0.4}] 80.2 [expr {$x + 0.4}] 83.8
    }

    # xm5b: XM5B XM5B XMD in pairs; drains tail tail cmctl
    set c 104.85; set y 13.0
    redzo_ota1_mos xm5b sky130_fd_pr__nfet_01v8 $c $y 2 2 6
    redzo_ota1_gate $c $y 2 2 6 0 5 top 0
    redzo_ota1_diode $c $y 2 2 6 5 top 0
    redzo_ota1_rect metal2 98.1 14.16 112.1 14.74
    foreach x {99.1 101.4 103.7 106.0 108.3 110.6} {
        redzo_ota1_via via1 [expr {$x - 0.3}] 14.2 [expr {$x + 0.3}] 14.65
    }
    redzo_ota1_rect metal2 108.5 14.16 109.5 16.6
    redzo_ota1_strap $c 2 6 {0 2 4 6} 97.7 112.0 12.1 12.7
    redzo_ota1_rect metal2 102.3 4.0 102.9 12.7
    foreach i {1 3} {
        set x [redzo_ota1_sx $c 2 6 $i]
        redzo_ota1_via via1 [expr {$x - 0.13}] 13.25 [expr {$x + 0.13}] 13.75
        redzo_ota1_via via2 [expr {$x - 0.3}] 13.25 [expr {$x + 0.3}] 13.75
        redzo_ota1_rect metal3 [expr {$x - 0.5}] 13.2 [expr {$x + 0.5}] 84.0
        redzo_ota1_via via2 [expr {$x - 0.4}] 80.2 [expr {$x + 0.4}] 83.8
    }

    # row channel: cmctl and cmtail tracks
    redzo_ota1_rect metal2 62.1 15.6 109.5 16.6
    label ${prefix}cmctl FreeSans 0.5 0 0 0 c metal2
    redzo_ota1_rect metal2 59.8 17.2 81.75 18.2
    set x [redzo_ota1_sx 74.38 2 8 7]
    redzo_ota1_rect metal3 [expr {$x - 0.5}] 12.4 [expr {$x + 0.5}] 18.2
    redzo_ota1_via via2 [expr {$x - 0.4}] 17.25 [expr {$x + 0.4}] 18.15

    # START-UP: XMPULL, XMDRIVEN and XMSINK in a row, XMSENSE and XMDRIVEP above
    # pull and sense cross the biasp strap on metal3.
    foreach {name cx w l} {xmpull 30.0 2 1 xmdriven 36.0 1 1 xmsink 42.0 1 2} {
        redzo_ota1_mos $name sky130_fd_pr__nfet_01v8 $cx 40.0 $w $l 1
    }
    redzo_ota1_mos xmsense sky130_fd_pr__pfet_01v8 37.0 63.0 24 20 1 {viagl 100}
    redzo_ota1_mos xmdrivep sky130_fd_pr__pfet_01v8 52.5 63.0 1 1 1 {viagr 100}
    # vss: sources to the rail
    redzo_ota1_rect metal2 27.0 0.0 28.0 39.9
    redzo_ota1_rect metal2 27.0 39.5 41.1 39.9
    foreach x {29.355 35.355 40.855} {
        redzo_ota1_via via1 [expr {$x - 0.13}] 39.57 [expr {$x + 0.13}] 39.83
    }
    # biasp: XMPULL drain, XMSENSE gate, and across to the biasp track
    redzo_ota1_via via1 30.515 40.4 30.775 40.66
    redzo_ota1_gate 37.0 63.0 24 20 1 0 0 bot 1
    redzo_ota1_via via1 30.515 50.4 30.775 50.66
    redzo_ota1_rect metal2 30.4 40.35 30.9 50.71
    redzo_ota1_rect metal2 30.4 46.0 72.6 46.6
    redzo_ota1_via via2 71.7 46.05 72.5 46.55
    # pull: XMPULL gate, XMDRIVEN drain, XMDRIVEP drain
    redzo_ota1_gate 30.0 40.0 2 1 1 0 0 top 0
    redzo_ota1_stack 29.85 41.28 30.15 41.58 via2
    redzo_ota1_stack 36.495 40.15 36.795 40.45 via2
    redzo_ota1_rect metal3 36.4 40.05 36.9 42.0
    redzo_ota1_rect metal3 29.6 41.2 50.9 42.0
    redzo_ota1_rect metal3 50.1 41.2 50.9 63.35
    redzo_ota1_via via1 51.725 62.92 51.985 63.18
    redzo_ota1_rect metal2 50.1 62.87 51.985 63.23
    redzo_ota1_via via2 50.2 62.87 50.8 63.23
    # sense: XMDRIVEN gate, XMSINK drain, XMSENSE drain, XMDRIVEP gate
    redzo_ota1_gate 36.0 40.0 1 1 1 0 0 top 0
    redzo_ota1_via via1 35.7 40.8 35.96 41.06
    redzo_ota1_rect metal2 35.63 40.75 36.03 43.5
    redzo_ota1_via via1 43.015 40.15 43.275 40.41
    redzo_ota1_rect metal2 42.95 40.1 43.35 43.5
    redzo_ota1_rect metal2 35.63 43.0 47.4 43.5
    redzo_ota1_via via2 46.95 43.05 47.35 43.45
    redzo_ota1_rect metal3 46.9 43.0 47.4 51.6
    redzo_ota1_stack 46.995 51.2 47.295 51.5 via2
    redzo_ota1_via via1 47.015 61.9 47.275 62.16
    redzo_ota1_rect metal2 47.0 61.8 52.68 62.3
    redzo_ota1_gate 52.5 63.0 1 1 1 0 0 bot 1
    redzo_ota1_via via1 52.37 61.9 52.63 62.16
    # ib: XMSINK gate, up from the ib pad
    redzo_ota1_gate 42.0 40.0 1 2 1 0 0 bot 0
    redzo_ota1_via via1 41.87 38.95 42.13 39.21
    redzo_ota1_rect metal2 41.8 36.6 42.2 39.26
    redzo_ota1_rect metal2 41.8 36.6 68.0 37.2
    redzo_ota1_via via2 67.1 36.65 67.9 37.15
    redzo_ota1_rect metal3 67.0 14.0 68.0 37.2
    # vdd: sources and n-well rings to the vdd track of XMC2
    redzo_ota1_via via1 53.015 62.92 53.275 63.18
    redzo_ota1_via via1 53.585 62.92 53.845 63.18
    redzo_ota1_rect metal2 52.95 62.87 58.5 63.23
    redzo_ota1_via via2 57.65 62.87 58.35 63.23
    redzo_ota1_via via1 26.155 70.2 26.415 70.8
    redzo_ota1_via via1 26.725 70.2 26.985 70.8
    redzo_ota1_rect metal2 26.1 70.1 58.5 70.9
    redzo_ota1_via via2 57.65 70.15 58.35 70.85

    # INPUT PAIR
    # Pairs of fingers share a drain: XM1 XM2 XM2 XM1 four times, between two dummies.
    set c 73.0; set y 92.0
    redzo_ota1_gen xm12 sky130_fd_pr__nfet_01v8_lvt [expr {$c - 44.785}] [expr {$y - 12.94}] {w 25 l 2.5 nf 32 guard 0}
    foreach {name dx} {xdl -46.925 xdr 46.925} {
        set d [expr {$c + $dx}]
        redzo_ota1_gen $name sky130_fd_pr__nfet_01v8_lvt [expr {$d - 1.54}] [expr {$y - 12.94}] {w 25 l 2.5 nf 1 guard 0}
        foreach s {-1.395 1.395} {
            redzo_ota1_rect metal1 [expr {$d + $s - 0.115}] [expr {$y + 12.4}] [expr {$d + $s + 0.115}] [expr {$y + 12.8}]
        }
        redzo_ota1_rect metal1 [expr {$d - 1.51}] [expr {$y + 12.66}] [expr {$d + 1.51}] [expr {$y + 13.8}]
    }
    box [expr {$c - 49.6 + $x0}]um [expr {$y - 13.7 + $y0}]um [expr {$c + 49.6 + $x0}]um [expr {$y + 13.7 + $y0}]um
    sky130::subconn_guard_draw
    foreach x [list [expr {$c - 49.6}] [expr {$c + 49.6}]] {
        redzo_ota1_via mcon [expr {$x - 0.085}] [expr {$y - 13.1}] [expr {$x + 0.085}] [expr {$y + 13.1}]
    }
    foreach yy [list [expr {$y - 13.7}] [expr {$y + 13.7}]] {
        redzo_ota1_via mcon [expr {$c - 49.0}] [expr {$yy - 0.085}] [expr {$c + 49.0}] [expr {$yy + 0.085}]
    }
    # guard ring to vss
    redzo_ota1_via via1 [expr {$c + 49.6 - 0.13}] 84.0 [expr {$c + 49.6 + 0.13}] 88.0
    redzo_ota1_rect metal2 [expr {$c + 49.3}] 83.8 124.6 88.2
    redzo_ota1_via via2 123.6 83.9 124.4 88.1
    redzo_ota1_rect metal3 123.5 0.5 124.5 88.2
    redzo_ota1_via via2 123.6 0.8 124.4 3.2
    # gates: XM1 on top, XM2 at the bottom
    for {set k 0} {$k < 16} {incr k} {
        set fx [expr {([redzo_ota1_fx $c 2.5 32 [expr {2 * $k}]] + [redzo_ota1_fx $c 2.5 32 [expr {2 * $k + 1}]]) / 2.0}]
        if {$k % 4 == 0 || $k % 4 == 3} {
            redzo_ota1_gate $c $y 25 2.5 32 [expr {2 * $k}] [expr {2 * $k + 1}] top 0
            redzo_ota1_via via1 [expr {$fx - 2.0}] [expr {$y + 12.7}] [expr {$fx + 2.0}] [expr {$y + 13.15}]
            lappend xm1 [expr {2 * $k + 1}]
        } else {
            redzo_ota1_gate $c $y 25 2.5 32 [expr {2 * $k}] [expr {2 * $k + 1}] bot 0
            redzo_ota1_via via1 [expr {$fx - 2.0}] [expr {$y - 13.15}] [expr {$fx + 2.0}] [expr {$y - 12.7}]
            lappend xm2 [expr {2 * $k + 1}]
        }
    }
    redzo_ota1_rect metal2 0.0 [expr {$y + 12.66}] [expr {$c + 44.7}] [expr {$y + 13.24}]
    redzo_ota1_rect metal2 0.0 [expr {$y + 12.66}] 22.9 [expr {$y + 13.86}]
    redzo_ota1_rect metal2 0.0 [expr {$y - 13.24}] [expr {$c + 44.7}] [expr {$y - 12.66}]
    redzo_ota1_rect metal2 0.0 [expr {$y - 13.86}] 22.9 [expr {$y - 12.66}]
    # drains and tail
    set even {}
    for {set i 0} {$i <= 32} {incr i 2} {lappend even $i}
    redzo_ota1_strap $c 2.5 32 $even 28.2 117.8 80.0 84.0
    redzo_ota1_rect metal2 28.2 80.0 117.8 84.0
    label ${prefix}tail FreeSans 0.5 0 0 0 c metal2
    redzo_ota1_strap $c 2.5 32 $xm1 29.5 115.3 86.0 90.0
    redzo_ota1_via via2 113.6 86.2 114.4 89.8
    redzo_ota1_strap $c 2.5 32 $xm2 31.9 117.8 94.0 98.0
    redzo_ota1_via via2 116.6 94.2 117.4 97.8

    # OUTPUT STAGE NFETS
    foreach {name yc fnet} {xm6 42.0 p xm7 70.0 n} {
        set c 128.0
        redzo_ota1_mos $name sky130_fd_pr__nfet_01v8 $c $yc 10 0.5 4
        redzo_ota1_gate $c $yc 10 0.5 4 0 3 top 0
        set ya [expr {$yc + 5.16}]
        set yb [expr {$yc + 5.74}]
        foreach x {126.8 127.6 128.4 129.2} {
            redzo_ota1_via via1 [expr {$x - 0.13}] [expr {$ya + 0.05}] [expr {$x + 0.13}] [expr {$yb - 0.09}]
        }
        if {$fnet eq "p"} {
            set drain [list [expr {$yc + 1.0}] [expr {$yc + 4.0}]]
            set source [list [expr {$yc - 4.0}] [expr {$yc - 1.0}]]
            set trunk 114.0
            set vx 127.0
        } else {
            set drain [list [expr {$yc - 4.0}] [expr {$yc - 1.0}]]
            set source [list [expr {$yc + 1.0}] [expr {$yc + 4.0}]]
            set trunk 117.0
            set vx 129.5
        }
        redzo_ota1_rect metal2 [expr {$trunk - 0.5}] $ya 129.5 $yb
        redzo_ota1_via via2 [expr {$trunk - 0.4}] [expr {$ya + 0.05}] [expr {$trunk + 0.4}] [expr {$yb - 0.05}]
        lassign $drain d1 d2
        redzo_ota1_strap $c 0.5 4 {1 3} 126.3 135.0 $d1 $d2
        redzo_ota1_rect metal3 133.0 $d1 135.6 $d2
        redzo_ota1_via via2 133.2 [expr {$d1 + 0.1}] 134.4 [expr {$d2 - 0.1}]
        lassign $source s1 s2
        redzo_ota1_strap $c 0.5 4 {0 2 4} 126.1 130.1 $s1 $s2
        redzo_ota1_rect metal3 [expr {$vx - 0.5}] 0.5 [expr {$vx + 0.5}] $s2
        redzo_ota1_via via2 [expr {$vx - 0.4}] [expr {$s1 + 0.1}] [expr {$vx + 0.4}] [expr {$s2 - 0.1}]
        redzo_ota1_via via2 [expr {$vx - 0.4}] 0.8 [expr {$vx + 0.4}] 3.2
    }
    redzo_ota1_rect metal3 113.5 15.3 114.5 148.9
    redzo_ota1_rect metal3 116.5 75.16 117.5 142.4
    redzo_ota1_rect metal2 111.5 43.0 126.3 46.0

    # MILLER RESISTORS
    redzo_ota1_gen xrzp sky130_fd_pr__res_high_po_1p41 [expr {121.0 - 1.27}] [expr {19.0 - 4.63}] {l 3.97}
    redzo_ota1_via via1 120.7 15.3 121.3 16.7
    redzo_ota1_rect metal2 113.5 15.25 121.35 16.75
    redzo_ota1_via via2 113.6 15.35 114.4 16.65
    redzo_ota1_stack 120.7 21.3 121.3 22.6 via3
    redzo_ota1_rect metal4 120.4 21.25 121.6 25.0
    redzo_ota1_gen xrzn sky130_fd_pr__res_high_po_1p41 [expr {129.0 - 1.27}] [expr {97.0 - 4.63}] {l 3.97}
    redzo_ota1_via via1 128.7 99.3 129.3 100.7
    redzo_ota1_rect metal2 116.5 99.3 129.35 100.7
    redzo_ota1_via via2 116.6 99.4 117.4 100.6
    redzo_ota1_stack 128.7 93.3 129.3 94.7 via3
    redzo_ota1_rect metal4 128.4 91.0 129.6 94.75

    # MILLER CAPACITORS: XCCP row below XCCN row, top plates joined by metal4 bars
    foreach {row yc} {p 42.0 n 75.0} {
        set k 1
        foreach cx {150.67 181.67 212.67} {
            redzo_ota1_gen xcc$row$k sky130_fd_pr__cap_mim_m3_1 [expr {$cx - 15.33}] [expr {$yc - 14.6}] {w 28.8 l 28.8}
            if {$row eq "p"} {
                redzo_ota1_rect metal4 [expr {$cx - 3.0}] 23.0 [expr {$cx + 3.0}] [expr {$yc - 14.0}]
            } else {
                redzo_ota1_rect metal4 [expr {$cx - 3.0}] [expr {$yc + 14.0}] [expr {$cx + 3.0}] 93.0
            }
            incr k
        }
        redzo_ota1_rect metal3 165.9 [expr {$yc - 14.6}] 166.44 [expr {$yc + 14.6}]
        redzo_ota1_rect metal3 196.9 [expr {$yc - 14.6}] 197.44 [expr {$yc + 14.6}]
    }
    redzo_ota1_rect metal4 120.4 23.0 215.67 25.0
    redzo_ota1_rect metal4 128.4 91.0 215.67 93.0

    # LOADS: two rows of XMPB XM3 XM3 XM4 XM4 XM3 XM3 XM4 XM4 XMPB
    # Fingers of 25 um keep every diffusion within 15 um of the ring taps.
    set c 125.3
    foreach {name y} {xm34a 122.24 xm34b 149.9} {
        redzo_ota1_mos $name sky130_fd_pr__pfet_01v8 $c $y 25 20 10 {viagl 100 viagr 100}
        lassign [redzo_ota1_gate $c $y 25 20 10 0 9 bot 1 23.735 226.865] ya yb
        redzo_ota1_diode $c $y 25 20 10 0 bot 1
        redzo_ota1_diode $c $y 25 20 10 10 bot 1
        redzo_ota1_rect metal2 23.735 [expr {$ya - 0.06}] 226.865 [expr {$yb + 0.06}]
        foreach i {1 2 3 4 5 6 7 8 9} {
            set x [expr {[redzo_ota1_sx $c 20 10 $i] - 10.145}]
            redzo_ota1_via via1 [expr {$x - 2.0}] [expr {$ya + 0.04}] [expr {$x + 2.0}] [expr {$yb - 0.04}]
        }
        redzo_ota1_via via2 71.7 [expr {$ya + 0.04}] 72.5 [expr {$yb - 0.04}]
        redzo_ota1_strap $c 20 10 {1 3 5 7 9} 23.0 227.6 [expr {$y + 2.0}] [expr {$y + 11.5}]
        foreach x {23.28 227.32} {
            redzo_ota1_via via1 [expr {$x - 0.13}] [expr {$y + 2.5}] [expr {$x + 0.13}] [expr {$y + 11.0}]
        }
        redzo_ota1_strap $c 20 10 {2 6} 64.0 146.0 [expr {$y - 5.0}] [expr {$y - 1.0}]
        redzo_ota1_via via2 113.6 [expr {$y - 4.8}] 114.4 [expr {$y - 1.2}]
        redzo_ota1_strap $c 20 10 {4 8} 97.5 186.6 [expr {$y - 11.5}] [expr {$y - 7.5}]
        redzo_ota1_via via2 116.6 [expr {$y - 11.3}] 117.4 [expr {$y - 7.7}]
        foreach x {90.0 130.0 170.0 210.0} {
            redzo_ota1_via via2 [expr {$x - 1.4}] [expr {$y + 2.2}] [expr {$x + 1.4}] [expr {$y + 11.3}]
        }
    }
    redzo_ota1_rect nwell 23.015 135.5 227.585 136.7
    redzo_ota1_rect metal3 71.6 12.4 72.6 137.25
    redzo_ota1_via via2 57.6 125.0 58.4 133.0
    foreach x {90.0 130.0 170.0 210.0} {
        redzo_ota1_rect metal3 [expr {$x - 1.5}] 124.24 [expr {$x + 1.5}] $H
        redzo_ota1_via via2 [expr {$x - 1.4}] 178.7 [expr {$x + 1.4}] 181.8
    }

    # OUTPUT AND BIAS PFETS: XMPB2, XM8 and XM9 in alternate pairs, XMCP
    set c 49.1; set y 174.17
    redzo_ota1_mos xm89 sky130_fd_pr__pfet_01v8 $c $y 8 2 22 {viagt 100}
    redzo_ota1_gate $c $y 8 2 22 0 21 bot 1 23.795 74.125
    redzo_ota1_diode $c $y 8 2 22 0 bot 1
    redzo_ota1_rect metal2 23.795 169.43 77.3 169.97
    for {set j 0} {$j < 22} {incr j 2} {
        set x [redzo_ota1_sx $c 2 22 [expr {$j + 1}]]
        redzo_ota1_via via1 [expr {$x - 0.8}] 169.47 [expr {$x + 0.8}] 169.92
    }
    redzo_ota1_via via2 76.3 169.47 77.1 169.92
    redzo_ota1_rect metal3 76.2 12.4 77.2 169.97
    redzo_ota1_strap $c 2 22 {1 3 5 7 9 11 13 15 17 19 21} 23.0 75.2 176.6 178.0
    redzo_ota1_rect metal2 23.0 176.6 75.2 $H
    for {set x 24.0} {$x < 75.0} {set x [expr {$x + 2.0}]} {
        redzo_ota1_via via1 [expr {$x - 0.5}] [expr {179.0 - 0.13}] [expr {$x + 0.5}] [expr {179.0 + 0.13}]
    }
    redzo_ota1_strap $c 2 22 {2 6 10 14 18} 25.5 70.5 174.0 175.4
    redzo_ota1_strap $c 2 22 {4 8 12 16 20} 27.8 72.8 171.6 173.0
    set x [redzo_ota1_sx $c 2 22 22]
    redzo_ota1_via via1 [expr {$x - 0.13}] 170.3 [expr {$x + 0.13}] 171.1
    redzo_ota1_via via2 [expr {$x - 0.3}] 170.3 [expr {$x + 0.3}] 171.1
    redzo_ota1_rect metal3 73.8 15.6 74.8 171.1
    redzo_ota1_via via2 73.9 15.65 74.7 16.55
    # outp and outn tracks above the loads
    redzo_ota1_via via2 39.6 174.1 40.4 175.3
    redzo_ota1_rect metal3 39.5 164.2 40.5 175.4
    redzo_ota1_via via2 39.6 164.3 40.4 165.3
    redzo_ota1_rect metal2 39.5 164.2 112.5 165.4
    redzo_ota1_via via2 111.6 164.3 112.4 165.3
    redzo_ota1_rect metal3 111.5 43.0 112.5 165.4
    redzo_ota1_via via2 111.6 43.1 112.4 45.9
    redzo_ota1_via via2 44.6 171.7 45.4 172.9
    redzo_ota1_rect metal3 44.5 166.4 45.5 173.0
    redzo_ota1_via via2 44.6 166.5 45.4 167.5
    redzo_ota1_rect metal2 44.5 166.4 200.5 167.6
    redzo_ota1_via via2 199.6 166.5 200.4 167.5
    redzo_ota1_rect metal3 199.5 89.0 200.5 167.6

    dict create \
        size [list $W $H] \
        vdd [list [list metal2 [expr {$x0 + 22.0}] [expr {$y0 + 178.5}] [expr {$x0 + $W}] [expr {$y0 + $H}]]] \
        vss [list [list metal2 [expr {$x0 + 22.0}] $y0 [expr {$x0 + $W}] [expr {$y0 + 4.0}]]] \
        inp [list [list metal2 $x0 [expr {$y0 + 104.66}] [expr {$x0 + 2.0}] [expr {$y0 + 105.86}]]] \
        inn [list [list metal2 $x0 [expr {$y0 + 78.14}] [expr {$x0 + 2.0}] [expr {$y0 + 79.34}]]] \
        senp [list [list metal2 $x0 [expr {$y0 + 2.0}] [expr {$x0 + 2.0}] [expr {$y0 + 3.8}]]] \
        senn [list [list metal2 $x0 [expr {$y0 + 8.0}] [expr {$x0 + 2.0}] [expr {$y0 + 9.5}]]] \
        outp [list [list metal3 [expr {$x0 + $W - 2.0}] [expr {$y0 + 30.0}] [expr {$x0 + $W}] [expr {$y0 + 54.0}]]] \
        outn [list [list metal3 [expr {$x0 + $W - 2.0}] [expr {$y0 + 63.0}] [expr {$x0 + $W}] [expr {$y0 + 87.0}]]] \
        vcm [list [list metal3 [expr {$x0 + 56.0}] $y0 [expr {$x0 + 57.0}] [expr {$y0 + 2.0}]]] \
        ib [list [list metal3 [expr {$x0 + 67.0}] $y0 [expr {$x0 + 68.0}] [expr {$y0 + 2.0}]]]
}
