# Rectangle in absolute microns
proc redzo_rzdac_r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Via1; metal2 runs along h or v
proc redzo_rzdac_v1 {x y {dir h}} {
    redzo_rzdac_r metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    if {$dir eq "h"} {
        redzo_rzdac_r metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    } else {
        redzo_rzdac_r metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    }
    redzo_rzdac_r via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc redzo_rzdac_v2 {x y} {
    redzo_rzdac_r metal2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    redzo_rzdac_r metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    redzo_rzdac_r via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc redzo_rzdac_v3 {x y} {
    redzo_rzdac_r metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    redzo_rzdac_r metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    redzo_rzdac_r via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# Metal1 stub from y1 to a via1 on a metal2 track at y2
proc redzo_rzdac_stub {x y1 y2} {
    set e [expr {$y2 > $y1 ? 0.16 : -0.16}]
    redzo_rzdac_r metal1 [expr {$x-0.15}] [expr {min($y1,$y2+$e)}] [expr {$x+0.15}] [expr {max($y1,$y2+$e)}]
    redzo_rzdac_v1 $x $y2
}

# One generated device centred at (cx, cy)
proc redzo_rzdac_dev {name gen params cx cy} {
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$params
    box 0 0 1um 1um
    set s [lindex [box values] 2]
    select cell $name
    set b [box values]
    set dx [expr {$cx - ([lindex $b 0] + [lindex $b 2]) / (2.0 * $s)}]
    set dy [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / (2.0 * $s)}]
    move [format %.3fum $dx] [format %.3fum $dy]
    select clear
}

# MOS with a metal1 ring strip below; bottom gate pads widened to the metal1 minimum area
proc redzo_rzdac_mos {name gen kind w l nf cx cy} {
    redzo_rzdac_dev $name $gen [list w $w l $l nf $nf viagb 100] $cx $cy
    set p [expr {$l + 0.29}]
    set xg [expr {$cx - ($nf-1)/2.0*$p}]
    set g0 [expr {$kind eq "n" ? 0.16 : 0.205}]
    redzo_rzdac_r metal1 [expr {$xg-0.145}] [expr {$cy-$w/2.0-0.5}] [expr {2*$cx-$xg+0.145}] [expr {$cy-$w/2.0-$g0}]
}

# Generated MOS: top gate pad bottom, ring strip top (from the centre)
proc redzo_rzdac_geo {kind w} {
    if {$kind eq "n"} {
        return [list [expr {$w/2.0+0.16}] [expr {-$w/2.0-0.67}]]
    }
    return [list [expr {$w/2.0+0.205}] [expr {-$w/2.0-0.715}]]
}

proc redzo_rzdac_draw {x0 y0 prefix} {
    snap internal
    set signals {dp160 dn160 rz160 dp40 dn40 rz40}
    # Left channel: one metal3 vertical per driven gate net
    set k 0
    foreach s $signals {
        foreach t {buf inv} {
            set xv(${s}_$t) [expr {$x0 + 1.5 + $k}]
            set yv(${s}_$t) {}
            incr k
        }
    }
    set xvcm [expr {$x0 + 13.7}]

    # Switch grid columns, one per far node
    set cols {farp160 farn160 farp40 farn40}
    array set hp {farp160 2.755 farn160 2.755 farp40 1.475 farn40 1.475}
    set xg0 [expr {$x0 + 15.5}]
    set x $xg0
    foreach c $cols {
        set xn($c) [expr {$x + 1.0}]
        set xf($c) [expr {$x + 2.6}]
        set xp($c) [expr {$x + 3.2 + $hp($c)}]
        set x [expr {$xp($c) + $hp($c) + 1.0}]
    }
    set xge [expr {$x - 1.0}]
    set xss [expr {$xge + 1.5}]
    set xds [expr {$xss + 3.8}]
    set xa [expr {$xds + 3.8}]
    set xA [expr {$xa + 23.215}]
    set xw [expr {$xA + 23.215 + 0.6}]

    # Rows, bottom to top: drivers, then TG rows (ref net, far column -> control)
    set drows {{dn40 rz40} {rz160 dp40} {dp160 dn160}}
    set dsize {dp160 {4 8 2 4} dn160 {4 8 2 4} rz160 {4 8 2 4} dp40 {1 2 0.5 1} dn40 {1 2 0.5 1} rz40 {1 2 0.5 1}}
    set grows {
        {vcm {rz160 8 16 1 rz160 8 16 1 rz40 2 4 1 rz40 2 4 1}}
        {refp {dn160 4 16 6 dp160 4 16 6 dn40 1 12 2 dp40 1 12 2}}
        {refn {dp160 16 4 1 dn160 16 4 1 dp40 4 1 1 dn40 4 1 1}}
    }
    # Heights: power tracks 1.8, devices, 0.6, channel, 0.6
    set rowh {}
    foreach r $drows {
        set hm 0
        foreach s $r { set hm [expr {max($hm, [lindex [dict get $dsize $s] 1]/2.0 + 1.095)}] }
        lappend rowh [list d $r $hm]
    }
    foreach r $grows {
        set hm 0
        foreach {s nw pw pnf} [lindex $r 1] { set hm [expr {max($hm, $nw/2.0+0.995, $pw/2.0+1.095)}] }
        lappend rowh [list g $r $hm]
    }
    set total 0
    foreach r $rowh {
        set hm [lindex $r 2]
        set ch [expr {[lindex $r 0] eq "d" ? 4.9 : 4.5}]
        set total [expr {$total + 1.8 + 2*$hm + 0.6 + $ch + 0.6}]
    }
    # Resistor array and its channels
    set yA [expr {$y0 + 6.4 + 89.095}]
    set yat [expr {$yA + 89.095}]
    set tc [expr {$yat + 0.85}]
    array set ty [list c $tc d [expr {$tc+1.0}] e [expr {$tc+2.0}] f [expr {$tc+3.0}] a [expr {$tc+4.25}] b [expr {$tc+5.75}]]
    set yh [expr {$ty(b) + 1.0}]
    array set by [list inp [expr {$y0+1.5}] inn [expr {$y0+3.0}] b [expr {$y0+4.35}] a [expr {$y0+5.35}]]

    set yb [expr {$yat - $total}]
    set ybot $yb
    set pads [dict create]
    set ystrap {}
    set yvsslist {}
    foreach r $rowh {
        lassign $r kind spec hm
        set cy [expr {$yb + 1.8 + $hm}]
        set yc [expr {$cy + $hm + 0.6 + 0.15}]
        set yvss [expr {$yb + 0.2}]
        set yvdd [expr {$yb + 1.0}]
        lappend ystrap $cy
        lappend yvsslist $yvss
        # power tracks
        redzo_rzdac_r metal2 [expr {$xg0 - 1.2}] [expr {$yvss-0.2}] [expr {$xss + 1.7}] [expr {$yvss+0.2}]
        redzo_rzdac_v2 [expr {$xss + 1.5}] $yvss
        redzo_rzdac_r metal2 [expr {$xg0 - 1.2}] [expr {$yvdd-0.2}] [expr {$xds + 1.7}] [expr {$yvdd+0.2}]
        redzo_rzdac_v2 [expr {$xds + 1.5}] $yvdd
        if {$kind eq "d"} {
            set x $xg0
            set d 0
            foreach s $spec {
                lassign [dict get $dsize $s] inw ipw bnw bpw
                set a0 [expr {$x + 1.0}]
                set a1 [expr {$x + 4.055}]
                set a2 [expr {$x + 7.565}]
                set a3 [expr {$x + 10.62}]
                set ybuf [expr {$yc + 1.2*$d}]
                set yinv [expr {$ybuf + 0.6}]
                set yin [expr {$yc + 2.9 + 1.5*$d}]
                set n ${prefix}rz_${s}
                redzo_rzdac_mos ${n}_in sky130_fd_pr__nfet_01v8 n $inw 0.15 1 $a0 $cy
                redzo_rzdac_mos ${n}_ip sky130_fd_pr__pfet_01v8 p $ipw 0.15 1 $a1 $cy
                redzo_rzdac_mos ${n}_bp sky130_fd_pr__pfet_01v8 p $bpw 0.15 1 $a2 $cy
                redzo_rzdac_mos ${n}_bn sky130_fd_pr__nfet_01v8 n $bnw 0.15 1 $a3 $cy
                foreach xc [list $a0 $a1 $a2 $a3] {
                    redzo_rzdac_v1 [expr {$xc-0.22}] $cy v
                    redzo_rzdac_v1 [expr {$xc+0.22}] $cy v
                }
                # inv, vdd, buf and vss straps at the centre line
                set xl [expr {$x - 0.5}]
                set xr [expr {$x + 12.12}]
                foreach {p q} [list $a0 $a1 $a1 $a2 $a2 $a3] {
                    redzo_rzdac_r metal2 [expr {$p+0.09}] [expr {$cy-0.16}] [expr {$q-0.09}] [expr {$cy+0.16}]
                }
                redzo_rzdac_r metal2 [expr {$xl-0.16}] [expr {$cy-0.16}] [expr {$a0-0.09}] [expr {$cy+0.16}]
                redzo_rzdac_r metal2 [expr {$a3+0.09}] [expr {$cy-0.16}] [expr {$xr+0.16}] [expr {$cy+0.16}]
                foreach {xs y2} [list [expr {$x+2.5}] $yinv [expr {$x+5.81}] $yvdd [expr {$x+9.12}] $ybuf $xl $yvss $xr $yvss] {
                    redzo_rzdac_v1 $xs $cy
                    redzo_rzdac_stub $xs $cy $y2
                }
                # gates
                foreach {xc w kd y2} [list $a0 $inw n $yin $a1 $ipw p $yin $a2 $bpw p $yinv $a3 $bnw n $yinv] {
                    lassign [redzo_rzdac_geo $kd $w] gb rs
                    redzo_rzdac_stub $xc [expr {$cy+$gb}] $y2
                    redzo_rzdac_stub $xc [expr {$cy+$rs}] [expr {$kd eq "n" ? $yvss : $yvdd}]
                }
                # channel tracks
                redzo_rzdac_r metal2 $x0 [expr {$yin-0.5}] [expr {$a1+0.3}] [expr {$yin+0.5}]
                dict lappend pads $s [list metal2 $x0 [expr {$yin-0.5}] [expr {$x0+1.0}] [expr {$yin+0.5}]]
                redzo_rzdac_r metal2 [expr {$xv(${s}_inv)-0.25}] [expr {$yinv-0.15}] [expr {$a3+0.3}] [expr {$yinv+0.15}]
                redzo_rzdac_v2 $xv(${s}_inv) $yinv
                lappend yv(${s}_inv) $yinv
                redzo_rzdac_r metal2 [expr {$xv(${s}_buf)-0.25}] [expr {$ybuf-0.15}] [expr {$x+9.42}] [expr {$ybuf+0.15}]
                redzo_rzdac_v2 $xv(${s}_buf) $ybuf
                lappend yv(${s}_buf) $ybuf
                set x [expr {$x + 13.12}]
                incr d
            }
            set yb [expr {$yc - 0.15 + 4.9 + 0.6}]
        } else {
            set ref [lindex $spec 0]
            set yf [expr {$cy + 0.22}]
            set yr [expr {$cy - 0.22}]
            set k 0
            foreach c $cols {s nw pw pnf} [lindex $spec 1] {
                set n ${prefix}rz_${ref}_$c
                set ptch 0.64
                redzo_rzdac_mos ${n}_n sky130_fd_pr__nfet_01v8_lvt n $nw 0.15 1 $xn($c) $cy
                redzo_rzdac_mos ${n}_p sky130_fd_pr__pfet_01v8_lvt p $pw 0.35 $pnf $xp($c) $cy
                # far: N right column and P even columns
                redzo_rzdac_v1 [expr {$xn($c)+0.22}] $yf
                set xe 0
                for {set j 0} {$j <= $pnf} {incr j} {
                    set xc [expr {$xp($c) + ($j - $pnf/2.0)*$ptch}]
                    if {$j % 2 == 0} {
                        redzo_rzdac_v1 $xc $yf
                        set xe $xc
                    } else {
                        redzo_rzdac_v1 $xc $yr
                        if {![info exists xo]} { set xo $xc }
                    }
                }
                redzo_rzdac_r metal2 [expr {$xn($c)+0.06}] [expr {$yf-0.13}] [expr {$xe+0.16}] [expr {$yf+0.13}]
                redzo_rzdac_v2 $xf($c) $yf
                lappend yfar($c) $yf
                # ref: N left column and P odd columns to stacks beside the column
                set xs1 [expr {$xn($c) - 1.5}]
                set xs2 [expr {$xp($c) + $hp($c) + 0.5}]
                redzo_rzdac_v1 [expr {$xn($c)-0.22}] $yr
                redzo_rzdac_r metal2 [expr {$xs1-0.185}] [expr {$yr-0.13}] [expr {$xn($c)-0.06}] [expr {$yr+0.13}]
                redzo_rzdac_r metal2 [expr {$xo-0.16}] [expr {$yr-0.13}] [expr {$xs2+0.185}] [expr {$yr+0.13}]
                unset xo
                foreach xs [list $xs1 $xs2] {
                    redzo_rzdac_v2 $xs $yr
                    redzo_rzdac_v3 $xs $yr
                }
                # gates: N to buf, P to inv
                set yt1 [expr {$yc + 1.2*$k}]
                set yt2 [expr {$yt1 + 0.6}]
                lassign [redzo_rzdac_geo n $nw] gb rs
                redzo_rzdac_stub $xn($c) [expr {$cy+$gb}] $yt1
                redzo_rzdac_stub $xn($c) [expr {$cy+$rs}] $yvss
                lassign [redzo_rzdac_geo p $pw] gb rs
                set xg [expr {$xp($c) - ($pnf-1)/2.0*$ptch}]
                if {$pnf > 1} {
                    redzo_rzdac_r metal1 [expr {$xg-0.155}] [expr {$cy+$gb}] [expr {2*$xp($c)-$xg+0.155}] [expr {$cy+$gb+0.23}]
                }
                redzo_rzdac_stub $xg [expr {$cy+$gb}] $yt2
                redzo_rzdac_stub $xp($c) [expr {$cy+$rs}] $yvdd
                foreach t {buf inv} yt [list $yt1 $yt2] xe [list $xn($c) $xg] {
                    redzo_rzdac_r metal2 [expr {$xv(${s}_$t)-0.25}] [expr {$yt-0.15}] [expr {$xe+0.3}] [expr {$yt+0.15}]
                    redzo_rzdac_v2 $xv(${s}_$t) $yt
                    lappend yv(${s}_$t) $yt
                }
                incr k
            }
            # ref line on metal4
            redzo_rzdac_r metal4 $x0 [expr {$yr-0.5}] [expr {$xge+0.75}] [expr {$yr+0.5}]
            dict lappend pads $ref [list metal4 $x0 [expr {$yr-0.5}] [expr {$x0+1.0}] [expr {$yr+0.5}]]
            if {$ref eq "vcm"} {
                redzo_rzdac_r metal4 [expr {$xvcm-0.5}] $y0 [expr {$xvcm+0.5}] [expr {$yr+0.5}]
                dict lappend pads vcm [list metal4 [expr {$xvcm-0.5}] $y0 [expr {$xvcm+0.5}] [expr {$y0+1.0}]]
            }
            set yb [expr {$yc - 0.15 + 4.5 + 0.6}]
        }
    }
    set ytop $yb

    # Guard ring around the switches: p tap, metal1 on the right side to each vss track
    set gl [expr {$xg0 - 1.6}]
    set gr [expr {$xge + 1.0}]
    set gb [expr {$ybot - 0.7}]
    set gt [expr {$ytop + 0.3}]
    foreach {a b c d} [list $gl $gb $gr [expr {$gb+0.17}] $gl [expr {$gt-0.17}] $gr $gt \
                           $gl $gb [expr {$gl+0.17}] $gt [expr {$gr-0.17}] $gb $gr $gt] {
        redzo_rzdac_r psd $a $b $c $d
        redzo_rzdac_r li $a $b $c $d
        if {$c - $a > $d - $b} {
            redzo_rzdac_r psc [expr {$a+0.4}] $b [expr {$c-0.4}] $d
        } else {
            redzo_rzdac_r psc $a [expr {$b+0.4}] $c [expr {$d-0.4}]
        }
    }
    redzo_rzdac_r mcon [expr {$gr-0.17}] [expr {$gb+0.5}] $gr [expr {$gt-0.5}]
    redzo_rzdac_r metal1 [expr {$gr-0.2}] [expr {$gb+0.44}] [expr {$gr+0.03}] [expr {$gt-0.44}]
    foreach y $yvsslist { redzo_rzdac_v1 [expr {$gr-0.085}] $y }

    # Left channel verticals
    foreach {net ys} [array get yv] {
        set ys [lsort -real $ys]
        redzo_rzdac_r metal3 [expr {$xv($net)-0.25}] [expr {[lindex $ys 0]-0.25}] [expr {$xv($net)+0.25}] [expr {[lindex $ys end]+0.25}]
    }

    # Supply straps: vss to the bottom edge, vdd to the top edge
    redzo_rzdac_r metal3 $xss $y0 [expr {$xss+3.0}] [expr {$ytop}]
    redzo_rzdac_r metal3 $xds [expr {$ybot}] [expr {$xds+3.0}] $yh
    dict set pads vss [list [list metal3 $xss $y0 [expr {$xss+3.0}] [expr {$y0+1.0}]]]
    dict set pads vdd [list [list metal3 $xds [expr {$yh-1.0}] [expr {$xds+3.0}] $yh]]

    # Resistor array: bars 0 and 23 dummies, common centroid about 11.5
    redzo_rzdac_dev ${prefix}rz_res sky130_fd_pr__res_high_po_1p41 {l 172.475 nx 24 viagl 100 viagr 100} $xA $yA
    for {set j 0} {$j < 24} {incr j} { set xb($j) [expr {$xA - 21.735 + 1.89*$j}] }
    set ptop [expr {$yA + 87.2}]
    set pbot [expr {$yA - 87.2}]
    foreach j {0 23} {
        foreach yp [list $ptop $pbot] {
            set xr [expr {$j == 0 ? $xA-23.12 : $xA+23.12}]
            redzo_rzdac_r metal1 [expr {min($xr,$xb($j))}] [expr {$yp-0.8}] [expr {max($xr,$xb($j))}] [expr {$yp+0.8}]
        }
    }
    # Ring to the vss strap
    foreach y $ystrap {
        redzo_rzdac_v1 [expr {$xA-23.005}] $y
        redzo_rzdac_r metal2 [expr {$xss+1.3}] [expr {$y-0.2}] [expr {$xA-22.845}] [expr {$y+0.2}]
        redzo_rzdac_v2 [expr {$xss+1.5}] $y
    }
    # Bar ends: {bar top-net bottom-net}; links join equal names
    set ends {
        1 farp40 p3-1  2 farn40 n4-2  3 p5-3 p3-1  4 n6-4 n4-2  5 p5-3 p7-5  6 n6-4 n8-6
        7 p16-7 p7-5  8 n15-8 n8-6  9 farn160 n14-9  10 farp160 p13-10  11 vgp inp  12 vgn inn
        13 vgp p13-10  14 vgn n14-9  15 n15-8 n17-15  16 p16-7 p18-16  17 n19-17 n17-15
        18 p20-18 p18-16  19 n19-17 n21-19  20 p20-18 p22-20  21 vgn n21-19  22 vgp p22-20
    }
    foreach {j tn bn} $ends {
        foreach net [list $tn $bn] side {t b} {
            switch -glob -- $net {
                farp40 - vgp { set yt $ty(a) }
                farn40 - vgn { set yt $ty(b) }
                farp160 { set yt $ty(e) }
                farn160 { set yt $ty(f) }
                inp { set yt $by(inp) }
                inn { set yt $by(inn) }
                p* { set yt [expr {$side eq "t" ? $ty(c) : $by(a)}] }
                n* { set yt [expr {$side eq "t" ? $ty(d) : $by(b)}] }
            }
            set yp [expr {$side eq "t" ? $ptop : $pbot}]
            redzo_rzdac_r metal1 [expr {$xb($j)-0.25}] [expr {min($yp,$yt)-0.16}] [expr {$xb($j)+0.25}] [expr {max($yp,$yt)+0.16}]
            redzo_rzdac_v1 $xb($j) $yt
            lappend xnet($net) $xb($j)
            set ynet($net) $yt
        }
    }
    # Channel tracks
    foreach {net xs} [array get xnet] {
        set xs [lsort -real $xs]
        set y $ynet($net)
        set h [expr {$net in {vgp vgn farp40 farn40 inp inn} ? 0.5 : 0.25}]
        set x1 [expr {[lindex $xs 0] - 0.3}]
        set x2 [expr {[lindex $xs end] + 0.3}]
        switch -- $net {
            vgp - vgn { set x2 $xw
                dict lappend pads $net [list metal2 [expr {$xw-1.0}] [expr {$y-0.5}] $xw [expr {$y+0.5}]] }
            inp - inn { set x1 $x0
                dict lappend pads $net [list metal2 $x0 [expr {$y-0.5}] [expr {$x0+1.0}] [expr {$y+0.5}]] }
            farp40 - farn40 - farp160 - farn160 {
                set x1 [expr {$xf($net)-0.25}]
                redzo_rzdac_v2 $xf($net) $y
                lappend yfar($net) $y
            }
        }
        redzo_rzdac_r metal2 $x1 [expr {$y-$h}] $x2 [expr {$y+$h}]
    }
    # Far verticals
    foreach c $cols {
        set ys [lsort -real $yfar($c)]
        redzo_rzdac_r metal3 [expr {$xf($c)-0.25}] [expr {[lindex $ys 0]-0.25}] [expr {$xf($c)+0.25}] [expr {[lindex $ys end]+0.25}]
    }
    set out [dict create]
    dict for {net pl} $pads {
        foreach pad $pl {
            dict lappend out $net [list [lindex $pad 0] {*}[lmap v [lrange $pad 1 4] {format %.3f $v}]]
        }
    }
    dict set out size [list [format %.3f [expr {$xw-$x0}]] [format %.3f [expr {$yh-$y0}]]]
    return $out
}
