# cfd_delay layout: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cfd_delay.tcl
# Devices come from the kit's generators. Every net is one metal5 track in the channel between the
# transistor rows (below) and the cap_cmim array (above); each terminal reaches its track by a metal4
# riser. Risers of each row sit on their own 0.8 um phase of a 4 um grid, so they never meet.

set out build/layout
file mkdir $out
load cfd_delay -silent
units microns
snap internal

set grid 4.0
set phase {A 0.0 B 0.8 C 1.6 D 2.4 caps 3.2}
set risers {}
set used {}

proc fmt {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc via {layer x y {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via stack from metal FROM up to metal TO, stepping 0.6 um to the right, ending at x
proc stack {x y from to} {
    set n [expr {$to - $from}]
    for {set k 0} {$k < $n} {incr k} {
        set xv [expr {$x - ($n - 1 - $k) * 0.6}]
        via via[expr {$from + $k}] $xv $y
        if {$k > 0} {
            rect metal[expr {$from + $k}] [expr {$xv - 0.75}] [expr {$y - 0.15}] [expr {$xv + 0.15}] [expr {$y + 0.15}]
        }
    }
}

# next free riser position of a class at or right of x
proc slot {cls x} {
    global grid phase used
    set p [dict get $phase $cls]
    set k [expr {int(ceil(($x - $p) / $grid))}]
    while {[lsearch -exact $used $k.$cls] >= 0} { incr k }
    lappend used $k.$cls
    return [expr {$k * $grid + $p}]
}

proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

proc bbox {inst} {
    select cell $inst
    return [box values]
}

# one transistor: stripes strapped on metal3 (drain, source, gate), risers to the channel
proc mos {name model w l nf x y cls nets} {
    lassign $nets dnet gnet snet
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sg13g2::$model $name w $w l $l nf $nf guard 1
    lassign [bbox $name] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    move [fmt $dx]um [fmt $dy]um
    lassign [bbox $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.38}]
    set yd [expr {$cy + $w / 2.0 - 0.225}]
    set ys [expr {$cy - $w / 2.0 + 0.225}]
    set yg [expr {$cy + $w / 2.0 + 0.32}]
    set left [expr {$cx - $nf * $pitch / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        via via2 [expr {$left + $i * $pitch}] [expr {$i % 2 ? $ys : $yd}]
    }
    # the gate contacts' metal2 is below the minimum area alone
    for {set i 0} {$i < $nf} {incr i} {
        set xp [expr {$left + ($i + 0.5) * $pitch}]
        via via2 $xp $yg
        rect metal2 [expr {$xp - 0.115}] [expr {$cy - $w / 2.0 - 0.82}] [expr {$xp + 0.115}] [expr {$cy - $w / 2.0 - 0.12}]
        rect metal2 [expr {$xp - 0.15}] [expr {$cy + $w / 2.0 + 0.12}] [expr {$xp + 0.15}] [expr {$cy + $w / 2.0 + 0.62}]
    }
    set right [expr {$left + $nf * $pitch}]
    set xd [slot $cls [expr {$x1 + 0.5}]]
    set xs [slot $cls [expr {$xd + 0.1}]]
    set xg [slot $cls [expr {$xs + 0.1}]]
    foreach {yb xv lo hi} [list $yd $xd $left $right $ys $xs $left $right $yg $xg [expr {$left + 0.5 * $pitch}] [expr {$right - 0.5 * $pitch}]] {
        rect metal3 [expr {min($lo, $xv) - 0.3}] [expr {$yb - 0.15}] [expr {max($hi, $xv) + 0.3}] [expr {$yb + 0.15}]
        via via3 $xv $yb
    }
    riser $dnet $xd $yd
    riser $snet $xs $ys
    riser $gnet $xg $yg
    set edge [expr {max($x2, $xg + 0.5)}]
    # a pmos well ring is tied to vdd below the device
    if {[string match *pmos $model]} {
        set xb [slot $cls [expr {$xg + 0.1}]]
        set yb [expr {$cy - $w / 2.0 - 0.59}]
        set ystub [expr {$y1 - 1.0}]
        set xm [expr {min($xb - 1.2, $x2 - 0.8)}]
        rect metal1 [expr {$xm - 0.15}] [expr {$ystub - 0.15}] [expr {$xm + 0.15}] [expr {$yb + 0.08}]
        rect metal1 [expr {$xm - 0.15}] [expr {$ystub - 0.15}] [expr {$xb - 1.2}] [expr {$ystub + 0.15}]
        stack $xb $ystub 1 4
        riser vdd $xb $ystub
        set edge [expr {max($edge, $xb + 0.5)}]
    }
    return $edge
}

# poly resistor, its two contact bars raised to metal4
proc poly_res {name w l x y cls nets} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    lassign [bbox $name] x1 y1 x2 y2
    move [fmt [expr {$x - $x1}]]um [fmt [expr {$y - $y1}]]um
    lassign [bbox $name] x1 y1 x2 y2
    set cy [expr {($y1 + $y2) / 2.0}]
    set offset [expr {$l / 2.0 + 0.28}]
    set edge $x2
    foreach net $nets yb [list [expr {$cy + $offset}] [expr {$cy - $offset}]] {
        set xv [slot $cls [expr {$x1 + 1.5}]]
        stack $xv $yb 2 4
        riser $net $xv $yb
    }
    return [expr {max($edge, $xv + 0.5)}]
}

# nx units of cap_cmim in a row, plates joined; top plate to a TopMetal1 tab, bottom plate riser unless joined to a neighbour
proc caps {name nx x y top bottom} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sg13g2::cap_cmim $name w 28.2 l 28.2 nx $nx ny 1
    lassign [bbox $name] x1 y1 x2 y2
    move [fmt [expr {$x - $x1}]]um [fmt [expr {$y - $y1}]]um
    lassign [bbox $name] x1 y1 x2 y2
    rect metal5 $x1 $y1 $x2 $y2
    rect metal6 [expr {$x1 + 0.8}] [expr {$y1 + 0.8}] [expr {$x2 - 0.8}] [expr {$y2 - 0.8}]
    set xt [slot caps [expr {$x1 + 2.0}]]
    rect metal6 [expr {$xt - 1.0}] [expr {$y1 - 4.5}] [expr {$xt + 1.0}] [expr {$y1 + 1.0}]
    rect metal5 [expr {$xt - 1.0}] [expr {$y1 - 5.5}] [expr {$xt + 1.0}] [expr {$y1 - 2.5}]
    via via5 $xt [expr {$y1 - 3.4}] 0.7
    via via4 $xt [expr {$y1 - 5.0}]
    riser $top $xt [expr {$y1 - 5.0}]
    if {$bottom ne ""} {
        set xb [slot caps [expr {$xt + 4.0}]]
        via via4 $xb [expr {$y1 + 1.0}]
        riser $bottom $xb [expr {$y1 + 1.0}]
    }
    return [list $x1 $x2 $y2]
}

# ---- transistor rows, bottom to top ----
set gap 3.0
set rowy {A 0.0 B 22.0 C 58.0 D 96.0}
set rowend {}

# row A: pmos, each in its own well ring
set x 0.0
set y [dict get $rowy A]
foreach {name w l nf nets} {
    MB2 13 1 1 {pbias pbias vdd}
    MB5 13 1 1 {pbr pbr vdd}
    MG1 6.5 1 3 {g1 pbr vdd}
    MG2 6.5 1 3 {g2 pbr vdd}
    MG3 6.5 1 3 {g3 pbr vdd}
    MG4 6.5 1 3 {g4 pbr vdd}
    MG5 6.5 1 3 {g5 pbr vdd}
    MI2 2 0.45 1 {dselb dsel vdd}
    MI4 4 0.45 1 {dselon dselb vdd}
    MPp_a 13 1 20 {cfp pbias vdd}
    MPn_a 13 1 20 {cfn pbias vdd}
    MPn_b 13 1 20 {cfn pbias vdd}
    MPp_b 13 1 20 {cfp pbias vdd}
} {
    set x [expr {[mos $name sg13_hv_pmos $w $l $nf $x [expr {$y + 2.0}] A $nets] + $gap}]
}
dict set rowend A $x

# row B: the five stages, each side split in two halves placed p n n p. Fingers are long because
# each one is a device of its own in the extracted netlist that the channel benches simulate.
set x 0.0
set y [dict get $rowy B]
set below {1 {dp dn} 2 {s2p s2n} 3 {s3p s3n} 4 {s4p s4n} 5 {s5p s5n} 6 {cfp cfn}}
foreach k {1 2 3 4 5} {
    lassign [dict get $below $k] sp sn
    lassign [dict get $below [expr {$k + 1}]] dp dn
    foreach {name d s} [list MS${k}p_a $dp $sp MS${k}n_a $dn $sn MS${k}n_b $dn $sn MS${k}p_b $dp $sp] {
        set x [expr {[mos $name sg13_hv_nmos 30 0.45 8 $x $y B [list $d g$k $s]] + $gap}]
    }
}
dict set rowend B $x

# row C: chain sinks (p n n p) and the slow-range switches
set x 0.0
set y [dict get $rowy C]
foreach {name nets} {MKp_a {dp ib vss} MKn_a {dn ib vss} MKn_b {dn ib vss} MKp_b {dp ib vss}} {
    set x [expr {[mos $name sg13_hv_nmos 32 1 20 $x $y C $nets] + $gap}]
}
foreach k {1 2 3 4 5} {
    lassign [dict get $below $k] sp sn
    foreach {name node plate} [list MW${k}p $sp y${k}p MW${k}n $sn y${k}n] {
        set x [expr {[mos $name sg13_hv_nmos 20 0.45 2 $x $y C [list $node dselon $plate]] + $gap}]
    }
}
dict set rowend C $x

# row D: bias, gate levels, range logic, plate clamps and the undelayed-copy links
set x 0.0
set y [dict get $rowy D]
foreach {name w l nf nets} {
    MB0 32 1 1 {ib ib vss}
    MB1 32 1 1 {pc ib vss}
    MB4 32 1 1 {pbr ib vss}
    MB3 4.5 0.45 1 {pbias g1 pc}
    MR1 6.15 0.45 3 {g1 g1 x1}
    MR2 6.15 0.45 3 {g2 g2 x2}
    MR3 6.15 0.45 3 {g3 g3 x3}
    MR4 6.15 0.45 3 {g4 g4 x4}
    MR5 6.15 0.45 3 {g5 g5 x5}
    MT1 1 1.5 3 {x1 g1 vss}
    MT2 1 4.2 3 {x2 g2 vss}
    MT3 1 8.4 3 {x3 g3 vss}
    MT4 1 13.9 3 {x4 g4 vss}
    MT5 1 20.6 3 {x5 g5 vss}
    MI1 1 0.45 1 {dselb dsel vss}
    MI3 2 0.45 1 {dselon dselb vss}
} {
    set x [expr {[mos $name sg13_hv_nmos $w $l $nf $x $y D $nets] + $gap}]
}
foreach k {1 2 3 4 5} {
    foreach side {p n} {
        set x [expr {[mos MZ$k$side sg13_hv_nmos 1 0.45 1 $x $y D [list y$k$side dselb vss]] + $gap}]
    }
}
set x [expr {[poly_res RL1 10 0.5 $x [expr {$y + 2.0}] D {un cfp}] + $gap}]
set x [expr {[poly_res RL2 10 0.5 $x [expr {$y + 2.0}] D {up cfn}] + $gap}]
dict set rowend D $x

# ---- channel: one metal5 track per net ----
set nets {}
foreach r $risers { if {[lsearch -exact $nets [lindex $r 0]] < 0} { lappend nets [lindex $r 0] } }
set ports {vdd vss dsel ib dp dn up un cfp cfn}
set ytrack 138.0
set track {}
set inner {}
foreach net [lsort $nets] { if {$net ni $ports} { lappend inner $net } }
foreach net [concat $ports $inner] {
    set half [expr {$net in {vdd vss} ? 0.75 : 0.3}]
    dict set track $net [list [expr {$ytrack + $half}] $half]
    set ytrack [expr {$ytrack + 2.0 * $half + 0.9}]
}

# ---- cap array above the channel, one row per stage; the vss plates of a row are joined ----
set ycap [expr {$ytrack + 8.0}]
foreach k {1 2 3 4 5} {
    lassign [dict get $below $k] sp sn
    set x 0.0
    foreach {name nx top bottom} [list CS${k}p 5 $sp vss CS${k}n 5 $sn "" CG$k 1 g$k "" CD$k 2 y${k}p y${k}n] {
        lassign [caps $name $nx $x $ycap $top $bottom] x1 x2 y2
        if {$bottom eq ""} { rect metal5 [expr {$x - 3.0}] $ycap $x1 $y2 }
        set x [expr {$x2 + 3.0}]
    }
    set ycap [expr {$ycap + 37.0}]
}

# ---- risers and tracks ----
set span {}
foreach r $risers {
    lassign $r net xv yv
    lassign [dict get $track $net] yt half
    if {$yv < $yt} {
        rect metal4 [expr {$xv - 0.15}] [expr {$yv - 0.15}] [expr {$xv + 0.15}] [expr {$yt + 0.15}]
    } else {
        rect metal4 [expr {$xv - 0.15}] [expr {$yt - 0.15}] [expr {$xv + 0.15}] [expr {$yv + 0.15}]
    }
    via via4 $xv $yt
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] lo hi
        dict set span $net [list [expr {min($lo, $xv)}] [expr {max($hi, $xv)}]]
    } else {
        dict set span $net [list $xv $xv]
    }
}

# ---- substrate guard ring around everything, tied to vss ----
select top cell
lassign [box values] bx1 by1 bx2 by2
set rx1 [expr {$bx1 - 6.0}]
set ry1 [expr {$by1 - 6.0}]
set rx2 [expr {$bx2 + 6.0}]
set ry2 [expr {$by2 + 6.0}]
foreach {a b c d} [list $rx1 $ry1 $rx2 [expr {$ry1 + 1.0}] $rx1 [expr {$ry2 - 1.0}] $rx2 $ry2 \
                       $rx1 $ry1 [expr {$rx1 + 1.0}] $ry2 [expr {$rx2 - 1.0}] $ry1 $rx2 $ry2] {
    rect psubdiff $a $b $c $d
    rect metal1 $a $b $c $d
    if {$c - $a > $d - $b} {
        rect psubdiffcont [expr {$a + 0.6}] [expr {$b + 0.3}] [expr {$c - 0.6}] [expr {$d - 0.3}]
    } else {
        rect psubdiffcont [expr {$a + 0.3}] [expr {$b + 0.6}] [expr {$c - 0.3}] [expr {$d - 0.6}]
    }
}
lassign [dict get $track vss] yt half
set xtie [expr {$rx1 + 3.0}]
rect metal1 [expr {$rx1 + 0.5}] [expr {$yt - 0.3}] [expr {$xtie - 1.8}] [expr {$yt + 0.3}]
stack $xtie $yt 1 5
lassign [dict get $span vss] lo hi
dict set span vss [list [expr {min($lo, $xtie)}] $hi]

foreach net [dict keys $span] {
    lassign [dict get $span $net] lo hi
    lassign [dict get $track $net] yt half
    rect metal5 [expr {$lo - 0.3}] [expr {$yt - $half}] [expr {$hi + 0.3}] [expr {$yt + $half}]
    box [fmt $lo]um [fmt [expr {$yt - $half}]]um [fmt [expr {$lo + 0.3}]]um [fmt [expr {$yt + $half}]]um
    label $net c metal5
    if {$net in $ports} { port make }
}

select top cell
puts "cfd_delay box [box values] um"
gds write $out/cfd_delay.gds

# Magic leaves EXTBlock (111/0) out of its GDS; the deck needs it over each rppd, so it is
# added in the resistor cells as the pSD (14/0) that meets the PolyRes (128/0) body.
set fix [open $out/extblock.py w]
puts $fix {import pya
layout = pya.Layout()
layout.read(path)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        body = pya.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
        implant = pya.Region(cell.begin_shapes_rec(layout.layer(14, 0)))
        cell.shapes(layout.layer(111, 0)).insert((implant.interacting(body) + body).merged())
layout.write(path)}
close $fix
exec klayout -b -r $out/extblock.py -rd path=$out/cfd_delay.gds

# picture for the documents
set fix [open $out/picture.py w]
puts $fix {import pya
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.load_layout(path, True)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.save_image(image, 640, 600)}
close $fix
exec klayout -b -r $out/picture.py -rd path=$out/cfd_delay.gds -rd image=$out/cfd_delay.png \
    -rd props=$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
quit -noprompt
