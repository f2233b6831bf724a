# dco_core from the kit's device generators, wired by hand; make core-layout runs it

# sizes, as in design/dco_core.spice
set xtail_w 4400;  set xtail_l 1;     set xtail_ng 220
set xcct_w 40
set xmp_w 1000;    set xmp_l 0.13;    set xmp_ng 200
set xvp_w 1630;    set xvp_l 0.5;     set xvp_ng 815
set xccp_w 68;     set xccp_m 4
set xrvp_w 0.5;    set xrvp_l 380
set xcfix_m 6
set unit_w 16.6
set xsw_w 80;      set xsw_l 0.13;    set xsw_ng 40
set xpd_w 2;       set xpd_l 0.13
set xref_w 2;      set xref_l 0.13
set xra_w 0.5;     set xra_l 38
set bits {1 2 4 8}

# floorplan
set pitch 24.0
set rv_segments 10
set var_fingers 50

drc off
snap internal
units microns
cellname create dco_core
load dco_core

# geometry helpers

proc um {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Contact areas in Magic include the cut's own enclosure, so the pads only add
# the end-of-line overlap and keep the small metals above their minimum area.
proc via {k x1 y1 x2 y2} {
    set lo m$k
    set hi m[expr {$k + 1}]
    if {$k == 5} {
        rect m5 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        set g [expr {max(0.32, (1.64 - min($x2 - $x1, $y2 - $y1)) / 2.0)}]
        rect m6 [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    } else {
        rect $lo [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        rect $hi [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect via$k $x1 $y1 $x2 $y2
}

# vias from metal `from` up to metal `to`, all on one footprint
proc stack {from to x1 y1 x2 y2} {
    for {set k $from} {$k < $to} {incr k} {via $k $x1 $y1 $x2 $y2}
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

# generated devices, one cell for each set of parameters
proc device {type args} {
    global devices
    set key "$type $args"
    if {![info exists devices($key)]} {
        box 0 0 0 0
        eval magic::gencell sg13g2::$type scratch $args doports 0
        set devices($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $devices($key)
}

proc extent {def layer x1 y1 x2 y2} {
    load $def
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area $layer
    set found [select bbox]
    select clear
    load dco_core
    return $found
}

proc place {def x y} {
    getcell $def child 0 0 parent [um $x] [um $y]
}

# A MOS block: the cell placed at (x, y), with stripe centres, the source and
# drain via rows, the top gate row and the guard ring, all in absolute um.
# Short channels take their drain vias in the upper half and source vias in the
# lower half, under the straps that use them, which keeps drain and source
# Metal2 apart. Long channels take centred 85% vias: at 100% the generator's
# via rows come within 0.2 um of its own gate rows on Metal2.
proc mosdef {type w l nf {joined 1}} {
    if {$l < 0.42} {
        set vias {viadrn -48 viasrc +48}
    } else {
        set vias {viadrn 85 viasrc 85}
    }
    return [device $type w $w l $l nf $nf guard 1 conn_gates $joined viagl 100 viagr 100 {*}$vias]
}

# With joined 0 the generator leaves every gate its own contact, and the gates
# are joined on Metal3 instead: its Metal1 and Metal2 gate rows couple about
# 0.5 fF a finger into the diffusion stripes and the guard ring.
proc mos {type w l nf x y {joined 1}} {
    set def [mosdef $type $w $l $nf $joined]
    place $def $x $y
    set h [expr {$w / 2.0}]
    set kind [expr {$type eq "sg13_lv_nmos" ? "n" : "p"}]
    lassign [extent $def ${kind}diff -1000 -1000 1000 1000] dx1 - dx2 -
    lassign [extent $def ${kind}dc -1000 -1000 1000 1000] cx1 - cx2 -
    lassign [extent $def via1 $dx1 [expr {-$h}] $dx2 $h] - sy1 - sy2
    lassign [extent $def pc $dx1 $h $dx2 [expr {$h + 1.5}]] - gy1 - gy2
    set plus [expr {$kind eq "n" ? "psd" : "nsd"}]
    lassign [extent $def $plus -1000 -1000 1000 1000] rx1 ry1 rx2 ry2
    set step [expr {($cx2 - $cx1 - 0.16) / $nf}]
    set stripes {}
    set gates {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + $cx1 + 0.08 + $i * $step}]
        if {$i < $nf} {lappend gates [expr {$x + $cx1 + 0.08 + ($i + 0.5) * $step}]}
    }
    set gc [expr {$y + ($gy1 + $gy2) / 2.0}]

    # a lone gate via is below the Metal2 minimum area
    if {$nf == 1 || !$joined} {
        set hw [expr {$nf == 1 ? 0.355 : 0.3}]
        foreach g [list $gc [expr {2 * $y - $gc}]] {
            foreach gx $gates {
                rect m2 [expr {$gx - $hw}] [expr {$g - 0.145}] [expr {$gx + $hw}] [expr {$g + 0.145}]
            }
        }
    }
    return [dict create stripes $stripes gates $gates sd [list [expr {$y + $sy1}] [expr {$y + $sy2}]] \
        gate [list [expr {$gc - 0.1}] [expr {$gc + 0.1}]] \
        ring [list [expr {$x + $rx1}] [expr {$y + $ry1}] [expr {$x + $rx2}] [expr {$y + $ry2}]]]
}

# m3 strap across a block from xa to xb and y1 to y2, with via2 on the stripes
# of one parity (even are the generator's drains) and on the ring sides if asked
proc strap {blk parity y1 y2 xa xb {ringtie 0}} {
    lassign [dict get $blk sd] sy1 sy2
    rect m3 $xa $y1 $xb $y2
    set vy1 [expr {max($y1, $sy1) + 0.05}]
    set vy2 [expr {min($y2, $sy2) - 0.05}]
    set i 0
    foreach x [dict get $blk stripes] {
        if {$parity eq "all" || ($parity eq "even") == ($i % 2 == 0)} {
            rect via2 [expr {$x - 0.1}] $vy1 [expr {$x + 0.1}] $vy2
        }
        incr i
    }
    if {$ringtie} {
        lassign [dict get $blk ring] rx1 - rx2 -
        foreach x [list [expr {$rx1 + 0.15}] [expr {$rx2 - 0.15}]] {
            rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
        }
    }
}

# m3 over the top gate row from xa to xb
proc gatestrap {blk xa xb} {
    lassign [dict get $blk gate] gy1 gy2
    rect m3 $xa $gy1 $xb $gy2
    foreach x [dict get $blk gates] {
        rect via2 [expr {$x - 0.1}] $gy1 [expr {$x + 0.1}] $gy2
    }
}

# Rows that share a ring side leave a gap between the generator's ring vias;
# fill it on both metals.
proc bridge {blk} {
    lassign [dict get $blk ring] rx1 - rx2 ry2
    set yj [expr {$ry2 - 0.15}]
    foreach x [list [expr {$rx1 + 0.15}] [expr {$rx2 - 0.15}]] {
        rect m1 [expr {$x - 0.105}] [expr {$yj - 0.5}] [expr {$x + 0.105}] [expr {$yj + 0.5}]
        rect m2 [expr {$x - 0.145}] [expr {$yj - 0.5}] [expr {$x + 0.145}] [expr {$yj + 0.5}]
    }
}

proc half {blk which} {
    lassign [dict get $blk sd] sy1 sy2
    set mid [expr {($sy1 + $sy2) / 2.0}]
    if {$which eq "upper"} {
        return [list [expr {$mid + 0.13}] [expr {$sy2 - 0.05}]]
    }
    return [list [expr {$sy1 + 0.05}] [expr {$mid - 0.13}]]
}

# x positions over a block, clear of the given keep-out centres
proc taps {x1 x2 step keepout} {
    set found {}
    for {set x [expr {$x1 + $step / 2.0}]} {$x < $x2} {set x [expr {$x + $step}]} {
        set clear 1
        foreach k $keepout {if {abs($x - $k) < 1.6} {set clear 0}}
        if {$clear} {lappend found $x}
    }
    return $found
}

# cap_cmim with its generator limits raised to the kit's 75 um
proc cap {w x y} {
    set def [device cap_cmim w $w l $w wmax 75 lmax 75]
    place $def $x $y
    return [list [expr {$w / 2.0 + 0.6}] [expr {$w / 2.0 - 0.2}]]
}

# rppd strips side by side; EXTBlock comes from the mask hints because Magic
# does not write it for rppd
proc rppd {w l nx x y} {
    global devices
    set def [device rppd w $w l $l nx $nx bar 0 guard 1]
    if {![info exists devices(hint$def)]} {
        set devices(hint$def) 1
        lassign [extent $def poly -1000 -1000 1000 1000] px1 py1 px2 py2
        load $def
        property MASKHINTS_EXTBLOCK [join [lmap v [list [expr {$px1 - 0.18}] [expr {$py1 - 0.18}] \
            [expr {$px2 + 0.18}] [expr {$py2 + 0.18}]] {um $v}]]
        load dco_core
    }
    place $def $x $y
    lassign [extent $def pres -1000 -1000 1000 1000] px1 py1 px2 py2
    lassign [extent $def psd -1000 -1000 1000 1000] rx1 ry1 rx2 ry2
    set step [expr {$nx > 1 ? ($px2 - $px1 - $w) / ($nx - 1) : 0}]
    set strips {}
    for {set i 0} {$i < $nx} {incr i} {lappend strips [expr {$x + $px1 + $w / 2.0 + $i * $step}]}
    return [dict create strips $strips top [expr {$y + $py2 + 0.43}] bottom [expr {$y + $py1 - 0.43}] \
        ring [list [expr {$x + $rx1}] [expr {$y + $ry1}] [expr {$x + $rx2}] [expr {$y + $ry2}]]]
}

# m2 joining two rppd heads, and a via2 landing on one head
proc headlink {x1 x2 yh} {rect m2 [expr {$x1 - 0.25}] [expr {$yh - 0.35}] [expr {$x2 + 0.25}] $yh}
proc headvia {x yh} {via 2 [expr {$x - 0.2}] [expr {$yh - 0.35}] [expr {$x + 0.2}] [expr {$yh - 0.05}]}

# ring tie from the guard ring's m1 side up to metal `to`
proc ringvia {to x1 y1 x2 y2} {
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect via1 $x1 $y1 $x2 $y2
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    if {$to > 2} {stack 2 $to $x1 $y1 $x2 $y2}
}

# middle column of the bank: m4 spine and track x positions
set x_a 12.6
set x_vss 15.85
set x_bias -4.6
set x_vref 4.6
set x_ctrack {1.8 0.6 -0.6 -1.8}
set cap_gap 1.6
set cap_inner 19.0

# spine: a vertical m4 line
proc spine {x w y1 y2} {rect m4 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}
proc via3at {x y1 y2} {via 3 [expr {$x - 0.15}] [expr {$y1 + 0.05}] [expr {$x + 0.15}] [expr {$y2 - 0.05}]}

# coarse bank, one row of up to two units a side
set unit_half [expr {$unit_w / 2.0 + 0.6}]
set unit_pitch [expr {2 * $unit_half + $cap_gap}]
set row 0
set bitrows {}
foreach n $bits bit {0 1 2 3} {
    set first $row
    for {set left $n} {$left > 0} {incr left -2} {
        set units [expr {min(2, $left)}]
        set yc [expr {$row * $pitch}]
        set ycl [expr {$yc - 4.6}]
        set xk [lindex $x_ctrack $bit]

        # switches
        for {set j 0} {$j < $units} {incr j} {
            set ys [expr {$yc + 4.6 - 4.0 * $j}]
            set sw [mos sg13_lv_nmos [expr {double($xsw_w) / $xsw_ng}] $xsw_l $xsw_ng 0 $ys]
            lassign [dict get $sw ring] rx1 - rx2 -
            set s0 [lindex [dict get $sw stripes] 0]
            set sn [lindex [dict get $sw stripes] end]
            lassign [half $sw upper] u1 u2
            lassign [half $sw lower] l1 l2
            strap $sw even $u1 $u2 [expr {-$x_a - 0.3}] [expr {$sn + 0.15}]
            strap $sw odd $l1 $l2 [expr {$s0 - 0.15}] [expr {$x_a + 0.3}]
            via3at [expr {-$x_a}] $u1 $u2
            via3at $x_a $l1 $l2
            rect m3 [expr {-$x_vss - 0.5}] $l1 [expr {$rx1 + 0.25}] $l2
            rect m3 [expr {$rx2 - 0.25}] $u1 [expr {$x_vss + 0.5}] $u2
            rect via2 [expr {$rx1 + 0.05}] [expr {$l1 + 0.05}] [expr {$rx1 + 0.25}] [expr {$l2 - 0.05}]
            rect via2 [expr {$rx2 - 0.25}] [expr {$u1 + 0.05}] [expr {$rx2 - 0.05}] [expr {$u2 - 0.05}]
            via3at [expr {-$x_vss}] $l1 $l2
            via3at $x_vss $u1 $u2
            gatestrap $sw $s0 $sn
            lassign [dict get $sw gate] g1 g2
            via 3 [expr {$xk - 0.1}] $g1 [expr {$xk + 0.1}] $g2
        }

        # clamps and the VREF pass device
        set pda [mos sg13_lv_nmos $xpd_w $xpd_l $units -8.0 $ycl]
        set pdb [mos sg13_lv_nmos $xpd_w $xpd_l $units 8.0 $ycl]
        set ref [mos sg13_lv_pmos $xref_w $xref_l $units 0 $ycl]
        lassign [half $pda upper] u1 u2
        lassign [half $pda lower] l1 l2
        foreach {blk side} [list $pda -1 $pdb 1] {
            lassign [dict get $blk ring] rx1 - rx2 -
            set s0 [lindex [dict get $blk stripes] 0]
            set sn [lindex [dict get $blk stripes] end]
            if {$side < 0} {
                strap $blk even $u1 $u2 [expr {-$x_a - 0.3}] [expr {$sn + 0.15}]
                strap $blk odd $l1 $l2 [expr {-$x_vss - 0.5}] [expr {$rx2 - 0.05}] 1
            } else {
                strap $blk even $u1 $u2 [expr {$s0 - 0.15}] [expr {$x_a + 0.3}]
                strap $blk odd $l1 $l2 [expr {$rx1 + 0.05}] [expr {$x_vss + 0.5}] 1
            }
            via3at [expr {$side * $x_a}] $u1 $u2
            via3at [expr {$side * $x_vss}] $l1 $l2
            gatestrap $blk $s0 $sn
        }
        lassign [dict get $ref ring] rx1 - rx2 -
        set sn [lindex [dict get $ref stripes] end]
        strap $ref even $u1 $u2 [expr {$x_bias - 0.3}] [expr {$sn + 0.15}]
        strap $ref odd $l1 $l2 [expr {$rx1 + 0.05}] [expr {$x_vref + 0.3}] 1
        via3at $x_bias $u1 $u2
        via3at $x_vref $l1 $l2
        gatestrap $ref [lindex [dict get $ref stripes] 0] $sn
        lassign [dict get $ref gate] g1 g2
        rect m3 -8.6 $g1 8.6 $g2
        via 3 [expr {$xk - 0.1}] $g1 [expr {$xk + 0.1}] $g2

        # unit capacitors, bottom plates to the a and b spines
        foreach side {-1 1} {
            for {set j 0} {$j < $units} {incr j} {
                set xc [expr {$side * ($cap_inner + $unit_half + $j * $unit_pitch)}]
                cap $unit_w $xc $yc
            }
            if {$units == 2} {
                rect m5 [expr {$side * ($cap_inner + $unit_half)}] [expr {$yc - 4}] \
                    [expr {$side * ($cap_inner + $unit_half + $unit_pitch)}] [expr {$yc + 4}]
            }
            rect m5 [expr {$side * ($cap_inner + $unit_half)}] [expr {$yc - 1}] [expr {$side * ($x_a - 0.3)}] [expr {$yc + 1}]
            via 4 [expr {$side * $x_a - 0.25}] [expr {$yc - 0.25}] [expr {$side * $x_a + 0.25}] [expr {$yc + 0.25}]
        }

        # bias resistors: a (or b) and bias heads on top, the two halves joined below
        set ylo [expr {$yc + 10.45}]
        set yhi [expr {$yc + 10.85}]
        foreach side {-1 1} {
            set res [rppd $xra_w [expr {$xra_l / 2.0}] [expr {2 * $units}] [expr {$side * $x_vss}] $yc]
            set strips [dict get $res strips]
            if {$side > 0} {set strips [lreverse $strips]}
            # outer strips first
            set top [dict get $res top]
            set bottom [dict get $res bottom]
            if {$units == 1} {
                lassign $strips tap bias
                set taps [list $tap]
                set biasx $bias
                set pairs [list $tap $bias]
            } else {
                lassign $strips t0 b0 b1 t1
                set taps [list $t0 $t1]
                set biasx [expr {($b0 + $b1) / 2.0}]
                headlink [expr {min($b0, $b1)}] [expr {max($b0, $b1)}] $top
                set pairs [list $t0 $b0 $b1 $t1]
            }
            foreach {p q} $pairs {
                rect m2 [expr {min($p, $q) - 0.25}] $bottom [expr {max($p, $q) + 0.25}] [expr {$bottom + 0.35}]
            }
            foreach t $taps {headvia $t $top}
            rect m3 [expr {[lindex $taps 0] + $side * 0.2}] [expr {$top - 0.35}] [expr {$side * ($x_a - 0.3)}] [expr {$top - 0.05}]
            via3at [expr {$side * $x_a}] [expr {$top - 0.35}] [expr {$top - 0.05}]
            rect m2 [expr {$biasx - 0.2}] [expr {$top - 0.35}] [expr {$biasx + 0.2}] $yhi
            via 2 [expr {$biasx - 0.2}] [expr {$ylo + 0.05}] [expr {$biasx + 0.2}] [expr {$yhi - 0.05}]
            lassign [dict get $res ring] - ry1 - -
            ringvia 4 [expr {$side * $x_vss - 0.2}] [expr {$ry1 + 0.05}] [expr {$side * $x_vss + 0.2}] [expr {$ry1 + 0.25}]
            set biasend($side) $biasx
        }
        rect m3 [expr {$biasend(-1) - 0.2}] $ylo [expr {$biasend(1) + 0.2}] $yhi
        via3at $x_bias $ylo $yhi
        incr row
    }

    # spines of this bit
    set ytop [expr {($row - 1) * $pitch}]
    set ybot [expr {$first * $pitch - 5.0}]
    spine [expr {-$x_a}] 0.6 $ybot [expr {$ytop + 10.0}]
    spine $x_a 0.6 $ybot [expr {$ytop + 10.0}]
    spine $x_bias 0.6 $ybot [expr {$ytop + 10.9}]
    lappend bitrows [list $bit [expr {$ytop + 6.0}]]
}
set bank_rows $row
set bank_top [expr {($bank_rows - 1) * $pitch + 12.0}]

# fixed capacitor: slots below the bank, inner columns first, tops on TP
# The bottom plates of each row are joined through the middle and down the TP
# inner column, and the first row's rise to the TN trunk from the TN inner column.
set fixed_rows [expr {int(ceil($xcfix_m / 4.0))}]
set x_unit [expr {$cap_inner + $unit_half}]
set placed 0
for {set f 0} {$f < $fixed_rows} {incr f} {
    set yc [expr {-($f + 1) * $pitch}]
    set xs {}
    foreach j {0 1} {
        foreach side {-1 1} {
            if {$placed < $xcfix_m} {
                set xc [expr {$side * ($x_unit + $j * $unit_pitch)}]
                cap $unit_w $xc $yc
                lappend xs $xc
                incr placed
            }
        }
    }
    set xs [lsort -real $xs]
    rect m5 [lindex $xs 0] [expr {$yc - 2}] [expr {max([lindex $xs end], $x_unit)}] [expr {$yc + 2}]
    rect m6 [expr {[lindex $xs 0] - $unit_w / 2.0 + 0.2}] [expr {$yc - 6}] \
        [expr {[lindex $xs end] + $unit_w / 2.0 - 0.2}] [expr {$yc + 6}]
    if {$f > 0} {
        rect m5 [expr {-$x_unit - 6}] $yc [expr {-$x_unit + 6}] [expr {$yc + $pitch}]
    }
}
set fixed_bottom [expr {-$fixed_rows * $pitch - 12.0}]
rect m5 [expr {$x_unit - 6}] [expr {-$pitch}] [expr {$x_unit + 6}] -9.6
via 5 [expr {$x_unit - 5.5}] -11.2 [expr {$x_unit + 5.5}] -10.1

# trunks: TP over the left bank column down through the fixed rows, TN over the right
set trunk_out [expr {$cap_inner + 2 * $unit_pitch - $cap_gap - 0.8}]
set trunk_in [expr {$cap_inner + 0.8}]
rect m6 [expr {-$trunk_out}] [expr {$fixed_bottom + 3.9}] [expr {-$trunk_in}] $bank_top
rect m6 $trunk_in -12.0 $trunk_out $bank_top

# cross-coupled pair, ABBA over BAAB; A is xmp (drain TP, gate TN), B is xmn
set pair_nf [expr {$xmp_ng / 4}]
set pair_fw [expr {$xmp_w / $xmp_ng}]
set probe [mosdef sg13_lv_nmos $pair_fw $xmp_l $pair_nf]
lassign [extent $probe psd -1000 -1000 1000 1000] rx1 ry1 rx2 ry2
set pair_dx [expr {$rx2 - $rx1 - 0.3}]
set pair_dy [expr {$ry2 - $ry1 - 0.3}]
set trunk_top_in [expr {$cap_inner + 10.0}]
set trunk_top_out [expr {$cap_inner + 26.0}]
set ypair [expr {$bank_top + 1.0 - $ry1}]
set keep [list [expr {-$x_vss}] $x_vss]
# Drains are strapped on the upper half and sources on the lower half. The TP
# bus runs over the upper half in the first row and over the lower half in the
# second, and TN the other way, so both see the same metal below.
foreach order {{A B B A} {B A A B}} r {0 1} {
    set yp [expr {$ypair + $r * $pair_dy}]
    set blocks {}
    foreach kind $order i {0 1 2 3} {
        set xp [expr {($i - 1.5) * $pair_dx}]
        set blk [mos sg13_lv_nmos $pair_fw $xmp_l $pair_nf $xp $yp]
        lappend blocks $blk
        if {$r == 0} {bridge $blk}
        lassign [dict get $blk ring] bx1 - bx2 -
        set s0 [lindex [dict get $blk stripes] 0]
        set sn [lindex [dict get $blk stripes] end]
        set span(upper) [half $blk upper]
        set span(lower) [half $blk lower]
        lassign $span(upper) u1 u2
        lassign $span(lower) l1 l2
        lassign [dict get $blk gate] g1 g2
        set bus(TP) [expr {$r == 0 ? "upper" : "lower"}]
        set bus(TN) [expr {$r == 0 ? "lower" : "upper"}]
        set drain [expr {$kind eq "A" ? "TP" : "TN"}]
        set gate [expr {$kind eq "A" ? "TN" : "TP"}]
        strap $blk even $u1 $u2 [expr {$s0 - 0.15}] [expr {$sn + 0.15}]
        strap $blk odd $l1 $l2 [expr {$bx1 + 0.05}] [expr {$bx2 - 0.05}] 1
        gatestrap $blk $s0 $sn
        set k 0
        foreach x [taps [expr {$xp - 12.5}] [expr {$xp + 12.5}] 2.5 $keep] {
            if {$k % 2 == 0} {
                via 3 [expr {$x - 0.2}] [expr {$u1 + 0.1}] [expr {$x + 0.2}] [expr {$u2 - 0.1}]
                set top $u2
                set net $drain
            } else {
                via 3 [expr {$x - 0.2}] $g1 [expr {$x + 0.2}] $g2
                set top $g2
                set net $gate
            }
            lassign $span($bus($net)) b1 b2
            rect m4 [expr {$x - 0.25}] [expr {$b1 + 0.05}] [expr {$x + 0.25}] [expr {$top + 0.05}]
            via 4 [expr {$x - 0.2}] [expr {$b1 + 0.1}] [expr {$x + 0.2}] [expr {$b2 - 0.1}]
            incr k
        }
    }
    lassign [dict get [lindex $blocks 0] ring] xl - - -
    lassign [dict get [lindex $blocks 3] ring] - - xr -
    rect m5 $xl $u1 $xr $u2
    rect m5 $xl $l1 $xr $l2
    foreach x $keep {via3at $x $l1 $l2}
    foreach net {TP TN} side {-1 1} {
        lassign $span($bus($net)) b1 b2
        via 5 [expr {$side * ($trunk_top_out - 2.0)}] [expr {$b1 + 0.2}] [expr {$side * ($trunk_top_in + 2.0)}] [expr {$b2 - 0.2}]
    }
}
set pair_top [expr {$ypair + $pair_dy + $ry2}]

# tail, two rows of two blocks, source VDD and drain CT
set tail_nf [expr {$xtail_ng / 4}]
set tail_fw [expr {$xtail_w / $xtail_ng}]
set probe [mosdef sg13_lv_pmos $tail_fw $xtail_l $tail_nf]
lassign [extent $probe nsd -1000 -1000 1000 1000] rx1 ry1 rx2 ry2
set tail_dx [expr {$rx2 - $rx1 - 0.3}]
set tail_dy [expr {$ry2 - $ry1 - 0.3}]
set ytail [expr {$pair_top + 2.0 - $ry1}]
set x_vdd [expr {$tail_dx - 10.0}]
foreach r {0 1} {
    set yt [expr {$ytail + $r * $tail_dy}]
    foreach i {0 1} {
        set xt [expr {($i - 0.5) * $tail_dx}]
        set blk [mos sg13_lv_pmos $tail_fw $xtail_l $tail_nf $xt $yt]
        if {$r == 0} {bridge $blk}
        lassign [dict get $blk ring] bx1 - bx2 -
        set s0 [lindex [dict get $blk stripes] 0]
        set sn [lindex [dict get $blk stripes] end]
        lassign [half $blk upper] u1 u2
        lassign [half $blk lower] l1 l2
        strap $blk even $u1 $u2 [expr {$s0 - 0.15}] [expr {$sn + 0.15}]
        strap $blk odd $l1 $l2 [expr {$bx1 + 0.05}] [expr {$bx2 - 0.05}] 1
        gatestrap $blk $s0 $sn
        foreach x [taps [expr {$xt - $tail_dx / 2.0 + 3.0}] [expr {$xt + $tail_dx / 2.0 - 3.0}] 4.0 $keep] {
            stack 3 5 [expr {$x - 0.3}] [expr {$u1 + 0.3}] [expr {$x + 0.3}] [expr {$u2 - 0.3}]
            stack 3 5 [expr {$x - 0.3}] [expr {$l1 + 0.3}] [expr {$x + 0.3}] [expr {$l2 - 0.3}]
        }
    }
    rect m5 [expr {-$tail_dx}] $u1 $tail_dx $u2
    rect m5 [expr {-$tail_dx}] $l1 $tail_dx $l2
    via 5 -6.0 [expr {$u1 + 0.5}] 6.0 [expr {$u2 - 0.5}]
    foreach side {-1 1} {
        via 5 [expr {$side * ($x_vdd - 6.0)}] [expr {$l1 + 0.5}] [expr {$side * ($x_vdd + 6.0)}] [expr {$l2 - 0.5}]
    }
    lassign [dict get $blk gate] g1 g2
    rect m3 [expr {-$tail_dx + 1.2}] $g1 [expr {$tail_dx - 1.2}] $g2
    set tail_gate($r) [list $g1 $g2]
}

# tail gates of both rows joined at the ends
foreach side {-1 1} {
    set x [expr {$side * ($tail_dx - 1.5)}]
    lassign $tail_gate(0) g1 -
    lassign $tail_gate(1) - g2
    rect m4 [expr {$x - 0.3}] [expr {$g1 - 0.05}] [expr {$x + 0.3}] [expr {$g2 + 0.05}]
    foreach r {0 1} {
        lassign $tail_gate($r) a b
        via 3 [expr {$x - 0.25}] $a [expr {$x + 0.25}] $b
    }
}
set tail_top [expr {$ytail + $tail_dy + $ry2}]

# CT bypass above the tail, bottom plate to the VSS spines
set ycct [expr {$tail_top + 2.5 + $xcct_w / 2.0 + 0.6}]
lassign [cap $xcct_w 0 $ycct] cct_half cct_top
set cct_bottom [expr {$ycct - $cct_half}]
rect m5 [expr {-$x_vss - 1.0}] [expr {$cct_bottom - 2.0}] [expr {$x_vss + 1.0}] [expr {$cct_bottom + 0.5}]
foreach x $keep {via 4 [expr {$x - 0.4}] [expr {$cct_bottom - 1.6}] [expr {$x + 0.4}] [expr {$cct_bottom - 0.6}]}
set ytop [expr {$ycct + $cct_half + 1.0}]
rect m6 -8.0 [expr {$ytail - 2.0}] 8.0 [expr {$ycct - $cct_top + 0.5}]
pin CT m6 -8.0 [expr {$ycct + $cct_top - 0.5}] 8.0 $ytop

# trunks above the bank, and VDD straps to the top edge
rect m6 [expr {-$trunk_top_out}] [expr {$bank_top - 1.0}] [expr {-$trunk_top_in}] $ytop
rect m6 $trunk_top_in [expr {$bank_top - 1.0}] $trunk_top_out $ytop
pin TP m6 [expr {-$trunk_top_out}] [expr {$ytop - 3.0}] [expr {-$trunk_top_in}] $ytop
pin TN m6 $trunk_top_in [expr {$ytop - 3.0}] $trunk_top_out $ytop
foreach side {-1 1} {
    rect m6 [expr {$side * ($x_vdd - 7.0)}] [expr {$ytail - 10.5}] [expr {$side * ($x_vdd + 7.0)}] $ytop
}
pin VDD m6 [expr {$x_vdd - 7.0}] [expr {$ytop - 3.0}] [expr {$x_vdd + 7.0}] $ytop
lassign $tail_gate(1) g1 g2
pin VBT m3 [expr {-$tail_dx + 2.5}] $g1 [expr {-$tail_dx + 4.5}] $g2

# bottom lines and the centre spines down to them
set y_vss [expr {$fixed_bottom - 1.5}]
set y_vctrl [expr {$fixed_bottom - 3.5}]
set y_vbv [expr {$fixed_bottom - 5.5}]
set ybottom [expr {$fixed_bottom - 7.0}]
foreach x $keep {
    spine $x 1.0 $ybottom [expr {$cct_bottom - 0.5}]
    via3at $x $y_vss [expr {$y_vss + 1.0}]
}
spine $x_vref 0.6 $ybottom [expr {($bank_rows - 1) * $pitch - 4.0}]
foreach entry $bitrows {
    lassign $entry bit ytrack
    set xk [lindex $x_ctrack $bit]
    spine $xk 0.5 $ybottom $ytrack
    pin C$bit m4 [expr {$xk - 0.25}] $ybottom [expr {$xk + 0.25}] [expr {$ybottom + 1.0}]
}
pin VREF m4 [expr {$x_vref - 0.3}] $ybottom [expr {$x_vref + 0.3}] [expr {$ybottom + 1.0}]
pin VSS m4 [expr {-$x_vss - 0.5}] $ybottom [expr {-$x_vss + 0.5}] [expr {$ybottom + 1.0}]

# varactors, gate resistors and coupling capacitors, mirrored about the axis
set var_blocks [expr {int(ceil(double($xvp_ng) / $var_fingers))}]
set var_base [expr {$xvp_ng / $var_blocks}]
set var_extra [expr {$xvp_ng - $var_base * $var_blocks}]
set var_fw [expr {double($xvp_w) / $xvp_ng}]
set probe [mosdef sg13_lv_pmos $var_fw $xvp_l [expr {$var_base + ($var_extra > 0)}] 0]
lassign [extent $probe nwell -1000 -1000 1000 1000] nx1 ny1 nx2 ny2
lassign [extent $probe nsd -1000 -1000 1000 1000] - ry1 - ry2
set var_width [expr {$nx2 - $nx1}]
set var_dy [expr {$ry2 - $ry1 - 0.3}]
set xv_in [expr {$trunk_out + 0.8 + 3.0}]
set cc_half [expr {$xccp_w / 2.0 + 0.6}]
set cc_pitch [expr {2 * $cc_half + 1.0}]
set xc_in [expr {$xv_in + $var_width + 3.0}]
set x_edge [expr {$xc_in + 2 * $cc_half + 1.0}]
set rv_l [expr {double($xrvp_l) / $rv_segments}]

foreach side {-1 1} {
    set x_gp [expr {$side * ($xv_in + $var_width - 3.0)}]
    set x_vc [expr {$side * ($xv_in + 3.0)}]
    set xv [expr {$side * ($xv_in + $var_width / 2.0)}]

    # gate resistor, strip 0 under the GP spine
    set def [device rppd w $xrvp_w l $rv_l nx $rv_segments bar 0 guard 1]
    lassign [extent $def pres -1000 -1000 1000 1000] px1 - px2 -
    lassign [extent $def psd -1000 -1000 1000 1000] - qy1 - qy2
    set xr [expr {$x_gp - ($side < 0 ? $px1 + $xrvp_w / 2.0 : $px2 - $xrvp_w / 2.0)}]
    set yr [expr {$fixed_bottom + 0.5 - $qy1}]
    set res [rppd $xrvp_w $rv_l $rv_segments $xr $yr]
    set strips [dict get $res strips]
    if {$side > 0} {set strips [lreverse $strips]}
    set top [dict get $res top]
    set bottom [dict get $res bottom]
    for {set i 0} {$i < $rv_segments - 1} {incr i} {
        set p [lindex $strips $i]
        set q [lindex $strips [expr {$i + 1}]]
        if {$i % 2 == 0} {
            rect m2 [expr {min($p, $q) - 0.25}] $bottom [expr {max($p, $q) + 0.25}] [expr {$bottom + 0.35}]
        } else {
            headlink [expr {min($p, $q)}] [expr {max($p, $q)}] $top
        }
    }
    set s0 [lindex $strips 0]
    set sn [lindex $strips end]
    stack 2 4 [expr {$s0 - 0.2}] [expr {$top - 0.35}] [expr {$s0 + 0.2}] [expr {$top - 0.05}]
    stack 2 4 [expr {$sn - 0.2}] [expr {$top - 0.35}] [expr {$sn + 0.2}] [expr {$top - 0.05}]
    spine $sn 0.5 [expr {$y_vbv + 0.1}] [expr {$top - 0.05}]
    stack 2 4 [expr {$sn - 0.2}] [expr {$y_vbv + 0.2}] [expr {$sn + 0.2}] [expr {$y_vbv + 0.8}]
    lassign [dict get $res ring] - rb - -
    ringvia 3 [expr {$xr - 0.2}] [expr {$rb + 0.05}] [expr {$xr + 0.2}] [expr {$rb + 0.25}]
    rect m3 [expr {$xr - 0.25}] [expr {$y_vss + 0.5}] [expr {$xr + 0.25}] [expr {$rb + 0.3}]

    # varactor rows, the wider blocks first
    set yv [expr {[lindex [dict get $res ring] 3] + 1.5 - $ry1}]
    for {set b 0} {$b < $var_blocks} {incr b} {
        set nf [expr {$var_base + ($b < $var_extra)}]
        if {$b == $var_extra && $b > 0} {set yv [expr {$yv + 0.5 + 0.3}]}
        set blk [mos sg13_lv_pmos $var_fw $xvp_l $nf $xv $yv 0]
        if {$b + 1 < $var_extra || ($b >= $var_extra && $b + 1 < $var_blocks)} {bridge $blk}
        lassign [dict get $blk ring] bx1 - bx2 -
        lassign [dict get $blk sd] sy1 sy2
        lassign [dict get $blk gate] g1 g2
        set stripes [dict get $blk stripes]
        strap $blk all [expr {$sy1 + 0.05}] [expr {$sy2 - 0.05}] [expr {$bx1 + 0.05}] [expr {$bx2 - 0.05}] 1
        gatestrap $blk [lindex $stripes 0] [lindex $stripes end]
        via 3 [expr {$x_gp - 0.2}] $g1 [expr {$x_gp + 0.2}] $g2
        via3at $x_vc [expr {$sy1 + 0.05}] [expr {$sy2 - 0.05}]
        set yv_last $yv
        if {$b == 0} {set yv_first $yv}
        set yv [expr {$yv + $var_dy}]
    }
    spine $x_gp 0.6 [expr {$top - 0.4}] [expr {$g2 + 0.05}]
    spine $x_vc 0.6 [expr {$y_vctrl + 0.1}] [expr {$sy2 + 0.05}]
    via3at $x_vc $y_vctrl [expr {$y_vctrl + 1.0}]

    # coupling capacitors, bottom plates to the GP spine, tops to the trunk
    set xc [expr {$side * ($xc_in + $cc_half)}]
    for {set i 0} {$i < $xccp_m} {incr i} {
        set yc [expr {$fixed_bottom + 0.5 + $cc_half + $i * $cc_pitch}]
        lassign [cap $xccp_w $xc $yc] - cc_top
        if {$i > 0} {
            rect m5 [expr {$xc - 10}] [expr {$yc - $cc_pitch + $cc_half - 0.1}] [expr {$xc + 10}] [expr {$yc - $cc_half + 0.1}]
            rect m6 [expr {$xc - 10}] [expr {$yc - $cc_pitch + $cc_top - 0.1}] [expr {$xc + 10}] [expr {$yc - $cc_top + 0.1}]
        }
        if {$yc > 0 && $yc < $bank_top - 10} {
            rect m6 [expr {$side * ($xc_in + $cc_half - $cc_top + 0.1)}] [expr {$yc - 8}] [expr {$side * ($trunk_out - 0.1)}] [expr {$yc + 8}]
        }
    }
    foreach y [list $yv_first $yv_last] {
        rect m5 [expr {$side * ($xc_in + 0.1)}] [expr {$y - 0.6}] [expr {$x_gp - $side * 0.3}] [expr {$y + 0.6}]
        via 4 [expr {$x_gp - 0.25}] [expr {$y - 0.35}] [expr {$x_gp + 0.25}] [expr {$y + 0.35}]
    }
}
set cc_top_edge [expr {$fixed_bottom + 0.5 + $xccp_m * $cc_pitch - 1.0}]

rect m3 [expr {-$x_edge}] $y_vss $x_edge [expr {$y_vss + 1.0}]
rect m3 [expr {-$x_edge}] $y_vctrl $x_edge [expr {$y_vctrl + 1.0}]
rect m2 [expr {-$x_edge}] $y_vbv $x_edge [expr {$y_vbv + 1.0}]
pin VCTRL m3 -30.0 $y_vctrl -26.0 [expr {$y_vctrl + 1.0}]
pin VBV m2 26.0 $y_vbv 30.0 [expr {$y_vbv + 1.0}]

# output
box values [um [expr {-$x_edge}]] [um $ybottom] [um $x_edge] [um [expr {max($ytop, $cc_top_edge)}]]
property FIXED_BBOX [box values]
select top cell
puts "dco_core: [format %.1f [expr {2 * $x_edge}]] x [format %.1f [expr {max($ytop, $cc_top_edge) - $ybottom}]] um"
file mkdir build/core
gds write build/core/dco_core.gds
quit -noprompt
