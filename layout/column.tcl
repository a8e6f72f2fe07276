# ----------------------------------------------------------------------------
# column.tcl: IGURAM bit column, drawn in Magic
# ----------------------------------------------------------------------------

# run in batch from the project's root (make layout)
set out build/layout
file mkdir $out

# ----------------------------------------------------------------------------
# drawing helpers, coordinates in um
# ----------------------------------------------------------------------------
# Strips of the periphery are drawn in a frame that can be mirrored in y.
set frame {0 1}

proc fy {y} {
    lassign $::frame y0 dir
    return [expr {$y0 + $dir * $y}]
}

proc rect {layer x1 y1 x2 y2} {
    set y1 [fy $y1]
    set y2 [fy $y2]
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# centred rectangle
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

# poly contact with its li pad, long side along x or y
proc pcon {x y {along x}} {
    crect polycont $x $y 0.17 0.17
    if {$along eq "x"} {
        crect poly $x $y 0.33 0.27
        crect li $x $y 0.33 0.17
    } else {
        crect poly $x $y 0.27 0.33
        crect li $x $y 0.17 0.33
    }
}

# li to metal1
proc mcon {x y {along y}} {
    crect viali $x $y 0.17 0.17
    if {$along eq "y"} {
        crect li $x $y 0.17 0.33
        crect m1 $x $y 0.23 0.29
    } else {
        crect li $x $y 0.33 0.17
        crect m1 $x $y 0.29 0.23
    }
}

# metal1 to metal2, and metal2 to metal3
proc via1 {x y {along y}} {
    crect via1 $x $y 0.26 0.26
    if {$along eq "y"} {
        crect m1 $x $y 0.26 0.32
        crect m2 $x $y 0.26 0.32
    } else {
        crect m1 $x $y 0.32 0.26
        crect m2 $x $y 0.32 0.26
    }
}
proc via2 {x y} {
    crect via2 $x $y 0.28 0.28
    crect m2 $x $y 0.28 0.37
    crect m3 $x $y 0.34 0.34
}

# li down to metal2
proc stack12 {x y {along y}} {
    mcon $x $y $along
    via1 $x $y $along
}

# substrate and well taps
proc ptap {x y {w 0.41} {h 0.41}} {
    crect psd $x $y $w $h
    crect psc $x $y 0.17 0.17
    crect li $x $y 0.17 [expr {$h - 0.08}]
}
proc ntap {x y {w 0.41} {h 0.41}} {
    crect nsd $x $y $w $h
    crect nsc $x $y 0.17 0.17
    crect li $x $y 0.17 [expr {$h - 0.08}]
}

# One transistor from the kit's generator, channel centred at x y, turned a
# quarter when rot is 1 (gate poly along x). No generated contacts on the gate;
# source and drain carry li only.
proc fet {name model w l x y {rot 0}} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    if {$rot} {clockwise 90}
    lassign [select bbox] x1 y1 x2 y2
    set y [fy $y]
    set llx [expr {$x - ($x2 - $x1) / 400.0}]
    set lly [expr {$y - ($y2 - $y1) / 400.0}]
    move to [format %.3fum $llx] [format %.3fum $lly]
    select clear
}

# ----------------------------------------------------------------------------
# column plan
# ----------------------------------------------------------------------------
# The pitch holds five device columns of the periphery at 1.04 um; the cell
# alone would need 3.9 um.
set pitch   5.2
set mid     [expr {$pitch / 2.0}]
set cell_h  2.4
set tap_h   1.0

# vertical metal2 lines through the array: bitlines over the access devices,
# VSS for the taps, VDD down the middle
set x_bl    0.55
set x_blb   [expr {$pitch - $x_bl}]
set x_vss   1.25
set x_vss2  [expr {$pitch - $x_vss}]

# VSS shields in metal2 along both edges of the column, each half of a line that
# the neighbouring column completes; without them each bitline couples 3.6 fF to
# the neighbour's opposite bitline, which rises in a read
set x_shield 0.07

proc shield {h} {
    global pitch x_shield
    rect m2 0 0 [expr {2 * $x_shield}] $h
    rect m2 [expr {$pitch - 2 * $x_shield}] 0 $pitch $h
}

# ----------------------------------------------------------------------------
# bit cell
# ----------------------------------------------------------------------------
# Access devices turned a quarter with their bitline contact on the lower
# edge, shared with the flipped cell below; the pFETs share one VDD contact.
# Q runs in li on the left and bottom, QB on the right and top, so the two
# never cross.
load bitcell
set yp   1.2
set y_wl 0.5
set x_wl 1.15

fet n1 nfet_01v8_lvt 0.42 1.5 $x_bl  0.895 1
fet n2 nfet_01v8_lvt 0.42 1.5 $x_blb 0.895 1
fet p1 pfet_01v8 1.26 0.35 [expr {$mid - 0.32}] $yp
fet p2 pfet_01v8 1.26 0.35 [expr {$mid + 0.32}] $yp
rect nwell [expr {$mid - 0.965}] 0 [expr {$mid + 0.965}] $cell_h

# wordline: poly tabs, contacts and the metal1 rail
foreach {xg xt} [list [expr {$x_bl + 0.3}] $x_wl [expr {$x_blb - 0.3}] [expr {$pitch - $x_wl}]] {
    rect poly [expr {min($xg,$xt)}] [expr {$y_wl - 0.135}] [expr {max($xg,$xt)}] [expr {$y_wl + 0.135}]
    pcon $xt $y_wl x
    mcon $xt $y_wl
}
rect m1 0 [expr {$y_wl - 0.115}] $pitch [expr {$y_wl + 0.115}]

# cross-coupled gates: P1 from above (QB), P2 from below (Q)
set x1 [expr {$mid - 0.32}]
set x2 [expr {$mid + 0.32}]
rect poly [expr {$x1 - 0.175}] [expr {$yp + 0.6}] [expr {$x1 + 0.175}] [expr {$yp + 1.085}]
pcon $x1 [expr {$yp + 0.95}] x
rect poly [expr {$x2 - 0.175}] [expr {$yp - 1.085}] [expr {$x2 + 0.175}] [expr {$yp - 0.6}]
pcon $x2 [expr {$yp - 0.95}] x

# Q: N1 drain, P1 drain, P2 gate
set xq [expr {$mid - 0.64}]
rect li [expr {$x_bl - 0.1}] 1.705 [expr {$xq + 0.085}] 1.875
rect li [expr {$xq - 0.085}] [expr {$yp - 1.035}] [expr {$xq + 0.085}] [expr {$yp - 0.6}]
rect li [expr {$xq - 0.085}] [expr {$yp - 1.035}] [expr {$x2 + 0.165}] [expr {$yp - 0.865}]

# QB: N2 drain, P2 drain, P1 gate
set xqb [expr {$mid + 0.64}]
rect li [expr {$xqb - 0.085}] 1.705 [expr {$x_blb + 0.1}] 1.875
rect li [expr {$xqb - 0.085}] [expr {$yp + 0.6}] [expr {$xqb + 0.085}] [expr {$yp + 1.035}]
rect li [expr {$x1 - 0.165}] [expr {$yp + 0.865}] [expr {$xqb + 0.085}] [expr {$yp + 1.035}]

# VDD at the shared pFET source, bitlines at the shared access contacts
stack12 $mid $yp
stack12 $x_bl 0 x
stack12 $x_blb 0 x
foreach x [list $x_bl $x_blb] {
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $cell_h
}
foreach x [list $x_vss $x_vss2 $mid] {
    rect m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] $cell_h
}
shield $cell_h

# ----------------------------------------------------------------------------
# tap row: substrate under the access devices, well under the pFETs
# ----------------------------------------------------------------------------
load taprow
rect nwell [expr {$mid - 0.965}] 0 [expr {$mid + 0.965}] $tap_h
set yt [expr {$tap_h / 2.0}]
ptap $x_vss $yt
ptap $x_vss2 $yt
ntap $mid $yt
foreach x [list $x_vss $x_vss2 $mid] {
    stack12 $x $yt
    rect m2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] $tap_h
}
foreach x [list $x_bl $x_blb] {
    rect m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $tap_h
}

# shields tied to the substrate taps' VSS
shield $tap_h
foreach {xv xs} [list [expr {$x_shield + 0.06}] $x_vss [expr {$pitch - $x_shield - 0.06}] $x_vss2] {
    via1 $xv $yt
    rect m1 [expr {min($xv,$xs)}] [expr {$yt - 0.115}] [expr {max($xv,$xs)}] [expr {$yt + 0.115}]
}

# ----------------------------------------------------------------------------
# array: 16 cells in flipped pairs sharing bitline contacts, tap rows at both
# ends and in the middle
# ----------------------------------------------------------------------------
proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    select clear
}

# label on a small piece of top-level paint
proc pin {name layer x y {w 0.14} {h 0.14}} {
    crect $layer $x $y $w $h
    box values [format %.3fum $x] [format %.3fum [fy $y]] [format %.3fum $x] [format %.3fum [fy $y]]
    label $name c $layer
}

proc array {y0} {
    global cell_h tap_h pitch mid x_bl x_blb yp
    set y $y0
    for {set row 0} {$row < 16} {incr row} {
        if {$row == 0 || $row == 8} {
            place taprow 0 $y
            set y [expr {$y + $tap_h}]
        }
        if {$row % 2 == 0} {
            place bitcell 0 [expr {$y + $cell_h}] v
            set base [expr {$y + $cell_h}]
            set sign -1
        } else {
            place bitcell 0 $y
            set base $y
            set sign 1
        }
        pin WL$row m1 0.07 [expr {$base + $sign * 0.5}]
        pin xcell${row}_Q li [expr {$mid - 0.64}] [expr {$base + $sign * ($yp - 0.3)}] 0.17 0.17
        pin xcell${row}_QB li [expr {$mid + 0.64}] [expr {$base + $sign * ($yp - 0.3)}] 0.17 0.17
        set y [expr {$y + $cell_h}]
    }
    place taprow 0 $y
    return [expr {$y + $tap_h}]
}

# ----------------------------------------------------------------------------
# periphery strips
# ----------------------------------------------------------------------------
# A strip has its nFETs along the VSS rail (local y = 0) and its pFETs along
# the VVDD rail (local y = height); the frame flips alternate strips so that
# neighbours share rails. Device columns sit at a 1.04 um pitch. Gate pads and
# li stubs meet metal1 tracks in the band between the rows.
set colx {0.52 1.56 2.6 3.64 4.68}

# strips, top to bottom: height (rail to rail), and 1 where the strip's local y
# runs down from its upper rail. Rails alternate VSS and VVDD from the top.
set strips {
    sa_enable        4.175 1
    sa_core          6.1   1
    sa_latch         2.8   1
    sa_holder        4.35  0
    sa_output        4.015 1
    write_drivers    5.115 0
    write_pulldown   3.98  1
    write_nand       3.595 0
    data_latch       5.055 1
}
foreach {name height down} $strips { set strip_h($name) $height }

proc col {i} { lindex $::colx $i }

# side terminals of a device at x: L (left) or R (right)
proc term {x side {l 0.15}} {
    set d [expr {$l / 2.0 + 0.145}]
    return [expr {$side eq "L" ? $x - $d : $x + $d}]
}

proc nmos {name x w {l 0.15} {model nfet_01v8}} {
    fet $name $model $w $l $x [expr {0.3 + $w / 2.0}]
}
proc pmos {name x w height {l 0.15}} {
    fet $name pfet_01v8 $w $l $x [expr {$height - 0.3 - $w / 2.0}]
}

# source to its rail: mcon on the terminal, metal1 to the rail
proc to_vss {x w} {
    mcon $x [expr {0.3 + $w / 2.0}]
    rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {0.3 + $w / 2.0}]
}
proc to_vdd {x w height} {
    set y [expr {$height - 0.3 - $w / 2.0}]
    mcon $x $y
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $height
}

# li stub along a terminal or across the band
proc stub {x y1 y2} { rect li [expr {$x - 0.085}] [expr {min($y1,$y2)}] [expr {$x + 0.085}] [expr {max($y1,$y2)}] }

# metal1 track with li drops
proc track {y x1 x2 args} {
    rect m1 [expr {min($x1,$x2) - 0.145}] [expr {$y - 0.115}] [expr {max($x1,$x2) + 0.145}] [expr {$y + 0.115}]
    foreach x $args { mcon $x $y x }
}

# gate poly from a row edge to a pad at y, pad offset from the gate by dx
proc gate {x y1 y2 {l 0.15}} {
    rect poly [expr {$x - $l / 2.0}] [expr {min($y1,$y2)}] [expr {$x + $l / 2.0}] [expr {max($y1,$y2)}]
}
proc gpad {x y {dx 0}} {
    pcon [expr {$x + $dx}] $y x
}

# rails along the strip edges
proc rails {height} {
    global pitch
    rect m1 0 -0.17 $pitch 0.17
    rect m1 0 [expr {$height - 0.17}] $pitch [expr {$height + 0.17}]
}

# n-well tap row along the VVDD rail at height h
proc welltap {h} {
    global pitch
    set y [expr {$h - 0.3}]
    crect nsd [expr {$pitch / 2.0}] $y 4.7 0.41
    foreach i {0 1 2 3 4} {
        crect nsc [col $i] $y 0.17 0.17
        crect li [col $i] $y 0.33 0.17
        crect viali [col $i] $y 0.17 0.17
        rect m1 [expr {[col $i] - 0.145}] [expr {$y - 0.115}] [expr {[col $i] + 0.145}] $h
    }
}

# ----------------------------------------------------------------------------
# sense amplifier: enable inverter, tail and resets
# ----------------------------------------------------------------------------
# Reset drains drop straight onto the metal2 lines that carry oa, xa, xb and
# ob through the pFET block below.
set x_oa 0.74
set x_xa 1.78
set x_xb 3.42
set x_ob 4.46
set x_tail 3.0

proc sa_enable {} {
    global pitch x_tail strip_h
    set h $strip_h(sa_enable)
    set t_saeb 1.415
    set t_sae  1.875
    rails $h
    rect nwell -0.2 [expr {$h - 2.16}] [expr {$pitch + 0.2}] [expr {$h + 0.3}]

    nmos mroa [col 0] 0.42
    nmos mrxa [col 1] 0.42
    nmos ien_n [col 2] 0.84
    nmos mrxb [col 3] 0.42
    nmos mrob [col 4] 0.42
    pmos ien_p [col 2] 0.84 $h
    pmos mtail [col 3] 1.0 $h

    # sources
    foreach {i w} {0 0.42 1 0.42 2 0.84} { to_vss [term [col $i] L] $w }
    foreach {i w} {3 0.42 4 0.42} { to_vss [term [col $i] R] $w }
    to_vdd [term [col 2] L] 0.84 $h
    to_vdd [term [col 3] R] 1.0 $h
    ntap [col 0] [expr {$h - 1.0}]
    stub [col 0] [expr {$h - 1.0}] $h
    mcon [col 0] [expr {$h - 0.5}]
    rect m1 [expr {[col 0] - 0.115}] [expr {$h - 0.5}] [expr {[col 0] + 0.115}] $h

    # reset drains onto the metal2 lines
    foreach {i side} {0 R 1 R 3 L 4 L} {
        set x [term [col $i] $side]
        stack12 $x 0.51
        rect m2 [expr {$x - 0.07}] 0.51 [expr {$x + 0.07}] $h
    }

    # saeb: inverter output to every reset gate and the tail gate
    stub [term [col 2] R] 0.5 [expr {$h - 0.7}]
    foreach i {0 1 4} { gate [col $i] 0.72 $t_saeb ; gpad [col $i] $t_saeb }
    gate [col 3] 0.72 [expr {$h - 1.3}]
    gpad [col 3] $t_saeb
    track $t_saeb [col 0] [col 4] [col 0] [col 1] [term [col 2] R] [col 3] [col 4]

    # SAE rail across the pitch
    gate [col 2] 1.14 [expr {$h - 1.14}]
    gpad [col 2] $t_sae -0.2
    rect m1 0 [expr {$t_sae - 0.115}] $pitch [expr {$t_sae + 0.115}]
    mcon [expr {[col 2] - 0.2}] $t_sae x
    pin SAE m1 0.1 $t_sae

    # tail: drain of the tail device to its metal2 line
    set yt [expr {$h - 0.8}]
    mcon [term [col 3] L] $yt
    rect m1 $x_tail [expr {$yt - 0.115}] [term [col 3] L] [expr {$yt + 0.115}]
    via1 $x_tail $yt
    rect m2 [expr {$x_tail - 0.07}] $yt [expr {$x_tail + 0.07}] $h
}

# ----------------------------------------------------------------------------
# sense amplifier: input pair and cross-coupled pFETs, common centroid
# ----------------------------------------------------------------------------
# Two diffusion columns of quarter-turned fingers. Left, top to bottom:
# C1 A1 B1 E1; right: E2 B2 A2 C2, one gate pitch lower. A (BL) and B (BLB)
# are the input pair, C and E the cross-coupled pFETs with gates ob and oa;
# each pair has one finger in each column about one centre, and each column
# ends in one oa and one ob region. Local y runs down from the VVDD rail.
proc sa_core {} {
    global x_oa x_xa x_xb x_ob x_tail x_bl x_blb
    set xl 1.94
    set xr 3.26
    set g1 1.1
    set g2 2.275
    set g3 3.065
    set g4 4.24
    set pitchg 0.79
    rect nwell 1.2 0 4.0 5.6

    fet c1 pfet_01v8 0.5 0.15 $xl $g1 1
    fet a1 pfet_01v8 0.5 0.5 $xl $g2 1
    fet b1 pfet_01v8 0.5 0.5 $xl $g3 1
    fet e1 pfet_01v8 0.5 0.15 $xl $g4 1
    fet e2 pfet_01v8 0.5 0.15 $xr [expr {$g1 + $pitchg}] 1
    fet b2 pfet_01v8 0.5 0.5 $xr $g3 1
    fet a2 pfet_01v8 0.5 0.5 $xr [expr {$g3 + $pitchg}] 1
    fet c2 pfet_01v8 0.5 0.15 $xr [expr {$g4 + $pitchg}] 1

    # gate pads on the outer sides
    foreach {x y l w side} [list \
        $xl $g1 0.15 0.5 -1  $xl $g2 0.5 0.5 -1  $xl $g3 0.5 0.5 -1  $xl $g4 0.15 0.5 -1 \
        $xr [expr {$g1 + $pitchg}] 0.15 0.5 1  $xr $g3 0.5 0.5 1 \
        $xr [expr {$g3 + $pitchg}] 0.5 0.5 1  $xr [expr {$g4 + $pitchg}] 0.15 0.5 1] {
        set xp [expr {$x + $side * ($w / 2.0 + 0.32)}]
        set xe [expr {$x + $side * ($w / 2.0 + 0.13)}]
        set h [expr {$l / 2.0}]
        rect poly [expr {min($xp,$xe)}] [expr {$y - $h}] [expr {max($xp,$xe)}] [expr {$y + $h}]
        pcon $xp $y y
    }
    set xpl_c [expr {$xl - 0.57}]
    set xpl_i [expr {$xl - 0.57}]
    set xpr_c [expr {$xr + 0.57}]
    set xpr_i [expr {$xr + 0.57}]

    # xa: C1 and A1 on the left, A2 and C2 on the right
    rect li [expr {$x_xa - 0.085}] [expr {$g1 + 0.135}] [expr {$xl + 0.085}] [expr {$g2 - 0.31}]
    stack12 $x_xa 1.6
    stub $xr [expr {$g3 + $pitchg + 0.395}] 4.81
    mcon $xr 4.81 x
    rect m1 $x_xa 4.695 $xr 4.925
    via1 $x_xa 4.81 x

    # xb: E2 and B2 on the right, B1 and E1 on the left
    rect li [expr {$xr - 0.085}] [expr {$g1 + $pitchg + 0.135}] [expr {$x_xb + 0.085}] [expr {$g3 - 0.31}]
    stack12 $x_xb 2.39
    stub $xl [expr {$g3 + 0.395}] [expr {$g4 - 0.22}]
    mcon $xl 3.865 x
    rect m1 $xl 3.75 $x_xb 3.98
    via1 $x_xb 3.865

    # tail: the two shared regions, and up to the tail device
    rect li $xl 2.585 2.685 2.755
    rect li 2.515 2.585 2.685 3.545
    rect li 2.515 3.375 $xr 3.545
    mcon $x_tail 3.46 x
    via1 $x_tail 3.46 x

    # oa: C1 top region to E2 gate in metal1, C2 bottom region to E1 gate in li
    mcon $xl [expr {$g1 - 0.22}] x
    rect m1 $x_oa [expr {$g1 - 0.335}] [expr {$xpr_c + 0.115}] [expr {$g1 - 0.105}]
    rect m1 [expr {$xpr_c - 0.115}] [expr {$g1 - 0.335}] [expr {$xpr_c + 0.115}] [expr {$g1 + $pitchg}]
    mcon $xpr_c [expr {$g1 + $pitchg}]
    via1 $x_oa [expr {$g1 - 0.22}] x
    stub $xr [expr {$g4 + $pitchg + 0.22}] 5.715
    rect li $x_oa 5.545 [expr {$xr + 0.085}] 5.715
    stub $xpl_c $g4 5.715
    stack12 $x_oa 5.63

    # ob: E2 top region to C1 gate in li, E1 bottom region to C2 gate in metal1
    stub $xr 0.415 [expr {$g1 + $pitchg - 0.22}]
    rect li $xpl_c 0.415 $x_ob 0.585
    stub $xpl_c 0.415 $g1
    stack12 $x_ob 0.5
    mcon [expr {$xl + 0.1}] [expr {$g4 + 0.16}] x
    rect m1 [expr {$xl - 0.045}] [expr {$g4 + 0.045}] $x_ob [expr {$g4 + 0.275}]
    rect m1 [expr {$xpr_c - 0.115}] [expr {$g4 + 0.045}] [expr {$xpr_c + 0.115}] [expr {$g4 + $pitchg}]
    mcon $xpr_c [expr {$g4 + $pitchg}]
    via1 $x_ob [expr {$g4 + 0.16}] x

    # bitlines in metal3: A1 and A2 from BL, B1 and B2 from BLB
    foreach {x y} [list $xpl_i $g2 $xpl_i $g3 $xpr_i $g3 $xpr_i [expr {$g3 + $pitchg}]] {
        mcon $x $y
        via1 $x $y
        via2 $x $y
    }
    rect m3 [expr {$x_bl - 0.15}] [expr {$g2 - 0.15}] $xpl_i [expr {$g2 + 0.15}]
    rect m3 $xpl_i [expr {$g3 - 0.15}] [expr {$x_blb + 0.15}] [expr {$g3 + 0.15}]
    rect m3 [expr {$x_bl - 0.15}] [expr {$g3 + $pitchg - 0.15}] $xpr_i [expr {$g3 + $pitchg + 0.15}]

    # metal2 lines from the resets above
    foreach {x y} [list $x_oa 5.63 $x_xa 4.81 $x_xb 3.865 $x_ob [expr {$g4 + 0.16}] $x_tail 3.46] {
        rect m2 [expr {$x - 0.07}] -0.2 [expr {$x + 0.07}] $y
    }
}

# ----------------------------------------------------------------------------
# sense amplifier: cross-coupled nFETs and the holder's set and reset
# ----------------------------------------------------------------------------
# Mxnl and Mxnr are mirror images about the centre, with a substrate tap
# between them and the holder's two input nFETs outside: ob pulls qlb low on
# the left, oa pulls ql low on the right, so oa and ob see equal loads. The
# strip has no pFET, and oa and ob pass through it to the holder.
set x_qlbin 1.1
set x_qlin  4.1

proc sa_latch {} {
    global pitch x_oa x_ob x_qlbin x_qlin strip_h
    set h $strip_h(sa_latch)
    set t_oa 1.215
    set t_ob 1.675
    set t_out 2.135
    rails $h

    nmos mrb [col 0] 0.64
    nmos mxnl [col 1] 0.64
    nmos mxnr [col 3] 0.64
    nmos mra [col 4] 0.64

    to_vss [term [col 0] L] 0.64
    to_vss [term [col 1] R] 0.64
    to_vss [term [col 3] L] 0.64
    to_vss [term [col 4] R] 0.64
    ptap [col 2] 0.51
    to_vss [col 2] 0.42

    # gates: ob on columns 0 and 1, oa on columns 3 and 4
    gate [col 0] 0.94 [expr {$t_ob + 0.135}]
    gpad [col 0] $t_ob -0.2
    gate [col 1] 0.94 [expr {$t_ob + 0.135}]
    gpad [col 1] $t_ob
    gate [col 3] 0.94 [expr {$t_oa + 0.135}]
    gpad [col 3] $t_oa -0.2
    gate [col 4] 0.94 [expr {$t_oa + 0.135}]
    gpad [col 4] $t_oa 0.2

    # drains
    stub [term [col 0] R] 0.5 $t_out
    stub [term [col 1] L] 0.5 $t_oa
    stub [term [col 3] R] 0.5 $t_ob
    stub [term [col 4] L] 0.5 $t_out

    track $t_oa $x_oa [expr {[col 4] + 0.2}] [term [col 1] L] [expr {[col 3] - 0.2}] [expr {[col 4] + 0.2}]
    via1 $x_oa $t_oa x
    track $t_ob [expr {[col 0] - 0.2}] $x_ob [expr {[col 0] - 0.2}] [col 1] [term [col 3] R]
    via1 $x_ob $t_ob x
    track $t_out [term [col 0] R] $x_qlbin [term [col 0] R]
    track $t_out $x_qlin [term [col 4] L] [term [col 4] L]
    via1 $x_qlbin $t_out
    via1 $x_qlin $t_out

    # metal2: oa and ob pass through from above, qlb and ql leave below
    rect m2 [expr {$x_oa - 0.07}] -1.8 [expr {$x_oa + 0.07}] $h
    rect m2 [expr {$x_ob - 0.07}] -1.8 [expr {$x_ob + 0.07}] $h
}

# ----------------------------------------------------------------------------
# sense amplifier: holder and its reset
# ----------------------------------------------------------------------------
# Inverter qlb to ql: nFET in column 0, pull-up pFETs in columns 0 (gate oa)
# and 1 (gate qlb) in series. Inverter ql to qlb: nFET in column 4, pull-up
# pFETs in columns 4 (gate ob) and 3 (gate ql). oa and ob come down in
# metal2 to their pads on t3.
set x_qlb   3.2
set x_grstb 4.9

# bridge between facing terminals of neighbouring devices, in li
proc bridge {x1 x2 y} { rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }

proc sa_holder {} {
    global pitch x_oa x_ob x_qlbin x_qlin x_qlb x_grstb strip_h
    set h $strip_h(sa_holder)
    set t0 1.415
    set t1 1.875
    set t2 2.335
    set t3 2.855
    set wp 0.84
    set yp [expr {$h - 0.3 - $wp / 2.0}]
    set ypb [expr {$h - 0.3 - $wp}]
    rails $h
    rect nwell -0.2 2.3 [expr {$pitch + 0.2}] [expr {$h + 0.2}]

    nmos kql_n [col 0] 0.42
    nmos mrg [col 2] 0.64
    nmos kqlb_n [col 4] 0.42
    foreach {n i} {kql_pa 0 kql_pb 1 kqlb_pb 3 kqlb_pa 4} { pmos $n [col $i] $wp $h }

    to_vss [term [col 0] L] 0.42
    to_vss [term [col 2] R] 0.64
    to_vss [term [col 4] R] 0.42
    to_vdd [term [col 0] L] $wp $h
    to_vdd [term [col 4] R] $wp $h
    bridge [term [col 0] R] [term [col 1] L] $yp
    bridge [term [col 3] R] [term [col 4] L] $yp
    ptap [col 1] 0.51
    to_vss [col 1] 0.42
    ntap [col 2] [expr {$h - 0.8}]
    mcon [col 2] [expr {$h - 0.8}]
    rect m1 [expr {[col 2] - 0.115}] [expr {$h - 0.8}] [expr {[col 2] + 0.115}] $h

    # gates: qlb on columns 0 (nFET) and 1, ql on columns 3 and 4 (nFET),
    # oa and ob on the cut-off pFETs of columns 0 and 4, GRST on column 2
    gate [col 0] 0.72 [expr {$t2 + 0.135}]
    gpad [col 0] $t2
    gate [col 0] [expr {$t3 - 0.135}] $ypb
    gpad [col 0] $t3
    gate [col 1] [expr {$t2 - 0.135}] $ypb
    gpad [col 1] $t2 -0.2
    gate [col 3] [expr {$t1 - 0.135}] $ypb
    gpad [col 3] $t1 0.2
    gate [col 4] 0.72 [expr {$t1 + 0.135}]
    gpad [col 4] $t1 0.2
    gate [col 4] [expr {$t3 - 0.135}] $ypb
    gpad [col 4] $t3
    gate [col 2] 0.94 [expr {$t0 + 0.135}]
    gpad [col 2] $t0 0.2

    # ql: nFET drain, series pFET drain, reset drain, gates of columns 3 and 4
    stub [term [col 0] R] 0.5 $t1
    stub [term [col 1] R] $t1 [expr {$yp + 0.1}]
    stub [term [col 2] L] 0.5 $t1
    track $t1 [term [col 0] R] [expr {[col 4] + 0.2}] [term [col 0] R] [term [col 1] R] [term [col 2] L] [expr {[col 3] + 0.2}] [expr {[col 4] + 0.2}]
    via1 $x_qlin $t1

    # qlb: series pFET drain, nFET drain, gates of columns 0 and 1
    stub [term [col 3] L] $t2 [expr {$yp + 0.1}]
    stub [term [col 4] L] 0.5 $t2
    track $t2 [col 0] [term [col 4] L] [col 0] [expr {[col 1] - 0.2}] [term [col 3] L] [term [col 4] L]
    via1 $x_qlbin $t2
    via1 $x_qlb $t2 x

    # oa and ob from above
    track $t3 [col 0] $x_oa [col 0]
    via1 $x_oa $t3
    track $t3 $x_ob [col 4] [col 4]
    via1 $x_ob $t3

    # GRST from the rail below
    track $t0 [expr {[col 2] + 0.2}] $x_grstb [expr {[col 2] + 0.2}]
    via1 $x_grstb $t0 x

    rect m2 [expr {$x_qlbin - 0.07}] $t2 [expr {$x_qlbin + 0.07}] [expr {$h + 0.8}]
    rect m2 [expr {$x_qlin - 0.07}] $t1 [expr {$x_qlin + 0.07}] [expr {$h + 0.8}]
    rect m2 [expr {$x_oa - 0.07}] $t3 [expr {$x_oa + 0.07}] [expr {$h + 0.2}]
    rect m2 [expr {$x_ob - 0.07}] $t3 [expr {$x_ob + 0.07}] [expr {$h + 0.2}]
}

# ----------------------------------------------------------------------------
# sense amplifier: output driver and the GRST rail
# ----------------------------------------------------------------------------
proc sa_output {} {
    global pitch x_qlb x_grstb strip_h
    set h $strip_h(sa_output)
    set t0 1.215
    set t1 1.675
    set t2 2.135
    rails $h
    rect nwell -0.2 2.1 [expr {$pitch + 0.2}] [expr {$h + 0.2}]

    nmos iout_n [col 3] 0.42
    pmos iout_p [col 3] 0.84 $h
    to_vss [term [col 3] L] 0.42
    to_vdd [term [col 3] L] 0.84 $h
    ptap [col 1] 0.51
    to_vss [col 1] 0.42
    ntap [col 1] [expr {$h - 0.8}]
    mcon [col 1] [expr {$h - 0.8}]
    rect m1 [expr {[col 1] - 0.115}] [expr {$h - 0.8}] [expr {[col 1] + 0.115}] $h

    # OUT = not qlb
    gate [col 3] 0.72 [expr {$h - 1.14}]
    gpad [col 3] $t0 -0.2
    track $t0 $x_qlb [expr {[col 3] - 0.2}] [expr {[col 3] - 0.2}]
    via1 $x_qlb $t0 x
    rect m2 [expr {$x_qlb - 0.07}] -2.5 [expr {$x_qlb + 0.07}] $t0
    stub [term [col 3] R] 0.5 [expr {$h - 0.7}]
    track $t2 [term [col 3] R] [expr {[term [col 3] R] + 0.3}] [term [col 3] R]
    pin OUT m1 [expr {[term [col 3] R] + 0.3}] $t2

    # GRST rail, up to the holder's reset
    rect m1 0 [expr {$t1 - 0.115}] $pitch [expr {$t1 + 0.115}]
    via1 $x_grstb $t1 x
    rect m2 [expr {$x_grstb - 0.07}] -1.55 [expr {$x_grstb + 0.07}] $t1
    pin GRST m1 0.1 $t1
}

# ----------------------------------------------------------------------------
# write drivers and predischarge
# ----------------------------------------------------------------------------
# Each bitline's pull-up and predischarge device meet on one li node, mirrored
# for BLB; the bitlines arrive in metal3, and the node goes on down in li to
# the pull-down stack below.
set x_put 1.76
set x_puc 3.44

proc write_drivers {} {
    global pitch x_put x_puc x_bl x_blb strip_h
    set h $strip_h(write_drivers)
    set t0 1.575
    set t1 2.035
    set t2 2.495
    set yp [expr {$h - 1.3}]
    rails $h
    rect nwell -0.2 2.4 [expr {$pitch + 0.2}] [expr {$h + 0.2}]

    nmos pdis1 [col 0] 0.42
    nmos pdis2 [col 4] 0.42
    pmos mput [col 1] 2.0 $h
    pmos mpuc [col 3] 2.0 $h
    to_vss [term [col 0] L] 0.42
    to_vss [term [col 4] R] 0.42
    to_vdd [term [col 1] R] 2.0 $h
    to_vdd [term [col 3] L] 2.0 $h
    ptap [col 2] 0.51
    to_vss [col 2] 0.42
    ntap [col 2] [expr {$h - 1.0}]
    mcon [col 2] [expr {$h - 1.0}]
    rect m1 [expr {[col 2] - 0.115}] [expr {$h - 1.0}] [expr {[col 2] + 0.115}] $h

    # bitline nodes, down from metal3
    foreach {xa xb} [list [term [col 0] R] [term [col 1] L] [term [col 3] R] [term [col 4] L]] xs [list [term [col 1] L] [term [col 3] R]] xm [list $x_bl $x_blb] {
        bridge $xa $xb 0.51
        stub $xs 0.425 $yp
        mcon $xs 1.0
        via1 $xs 1.0 x
        via2 $xs 1.0
        rect m3 [expr {min($xm,$xs) - 0.17}] 0.83 [expr {max($xm,$xs) + 0.17}] 1.17
    }

    # predischarge gates on the PDIS rail
    foreach i {0 4} {
        gate [col $i] 0.72 [expr {$t1 + 0.135}]
        gpad [col $i] $t1
    }
    rect m1 0 [expr {$t1 - 0.115}] $pitch [expr {$t1 + 0.115}]
    mcon [col 0] $t1 x
    mcon [col 4] $t1 x
    pin PDIS m1 0.1 $t1

    # pull-up gates from t2
    foreach {i dx xu} [list 1 0.2 $x_put 3 -0.2 $x_puc] {
        set xg [expr {[col $i] + $dx}]
        gate [col $i] [expr {$t2 - 0.135}] [expr {$h - 2.3}]
        gpad [col $i] $t2 $dx
        mcon $xg $t2 x
        via1 $xu $t2 x
        rect m2 [expr {$xu - 0.07}] -2.5 [expr {$xu + 0.07}] $t2
    }
}

# ----------------------------------------------------------------------------
# write pull-downs: BL - WDEN - dqb - VSS and BLB - WDEN - dq - VSS
# ----------------------------------------------------------------------------
# The WDEN device sits on the bitline, so that in a read each bitline sees one
# drain of an off device whatever the latch holds. Its drain lies under the
# drivers' bitline node, which reaches it in li under the VSS rail; the stack
# node crosses the WDEN device's bitline terminal in metal1.
set x_dq   1.1
set x_dqb  4.1
set x_wden 0.3

proc write_pulldown {} {
    global pitch x_dq x_dqb x_wden strip_h
    set h $strip_h(write_pulldown)
    set tb 2.6
    set ta 3.06
    set tw 3.52
    set w_en 0.64
    set w_d 0.84
    set yc [expr {0.3 + $w_en / 2.0}]
    rails $h

    nmos md_t [col 0] $w_d
    nmos men_t [col 1] $w_en
    nmos men_c [col 3] $w_en
    nmos md_c [col 4] $w_d
    to_vss [term [col 0] L] $w_d
    to_vss [term [col 4] R] $w_d
    ptap [col 2] 0.51
    to_vss [col 2] 0.42

    # bitlines from the drivers' nodes above, in li under the rail
    stub [term [col 1] L] -0.5 [expr {0.3 + $w_en}]
    stub [term [col 3] R] -0.5 [expr {0.3 + $w_en}]

    # stack nodes in metal1
    track $yc [term [col 0] R] [term [col 1] R] [term [col 0] R] [term [col 1] R]
    track $yc [term [col 3] L] [term [col 4] L] [term [col 3] L] [term [col 4] L]

    # gates: WDEN on the bitline devices, dqb and dq on the data devices
    foreach i {1 3} { gate [col $i] [expr {0.3 + $w_en}] [expr {$tw + 0.135}] ; gpad [col $i] $tw }
    gate [col 0] [expr {0.3 + $w_d}] [expr {$ta + 0.135}]
    gpad [col 0] $ta
    gate [col 4] [expr {0.3 + $w_d}] [expr {$tb + 0.135}]
    gpad [col 4] $tb

    # dq to the BLB stack, dqb to the BL stack
    track $tb $x_dq [col 4] [col 4]
    via1 $x_dq $tb x
    track $ta [col 0] $x_dqb [col 0]
    via1 $x_dqb $ta x

    # WDEN rail, and down to the NAND strip
    rect m1 0 [expr {$tw - 0.115}] $pitch [expr {$tw + 0.115}]
    mcon [col 1] $tw x
    mcon [col 3] $tw x
    via1 $x_wden $tw x
    pin WDEN m1 0.1 $tw
    rect m2 [expr {$x_wden - 0.07}] $tw [expr {$x_wden + 0.07}] [expr {$h + 0.5}]
}

# ----------------------------------------------------------------------------
# write logic: put = NAND(WDEN, dq), puc = NAND(WDEN, dqb)
# ----------------------------------------------------------------------------
proc write_nand {} {
    global pitch x_put x_puc x_dq x_dqb x_wden strip_h
    set h $strip_h(write_nand)
    set t0 1.215
    set t1 1.675
    set t2 2.135
    set yp [expr {$h - 0.55}]
    rails $h
    rect nwell -0.2 2.1 [expr {$pitch + 0.2}] [expr {$h + 0.2}]

    foreach {n i} {nand_na_t 0 nand_nb_t 1 nand_nb_c 3 nand_na_c 4} { nmos $n [col $i] 0.64 }
    foreach {n i w} {nand_pa_t 0 0.42 nand_pb_t 1 0.84 nand_pb_c 3 0.84 nand_pa_c 4 0.42} { pmos $n [col $i] $w $h }
    to_vss [term [col 1] R] 0.64
    to_vss [term [col 3] L] 0.64
    foreach {i s w} {0 L 0.42 1 R 0.84 3 L 0.84 4 R 0.42} { to_vdd [term [col $i] $s] $w $h }
    ptap [col 2] 0.51
    to_vss [col 2] 0.42
    ntap [col 2] [expr {$h - 0.8}]
    mcon [col 2] [expr {$h - 0.8}]
    rect m1 [expr {[col 2] - 0.115}] [expr {$h - 0.8}] [expr {[col 2] + 0.115}] $h

    # series nFETs, parallel pFETs
    bridge [term [col 0] R] [term [col 1] L] 0.62
    bridge [term [col 0] R] [term [col 1] L] $yp
    bridge [term [col 3] R] [term [col 4] L] 0.62
    bridge [term [col 3] R] [term [col 4] L] $yp

    foreach {i w} {0 0.42 1 0.84 3 0.84 4 0.42} { gate [col $i] 0.94 [expr {$h - 0.3 - $w}] }
    gpad [col 0] $t0 0.2
    gpad [col 1] $t1
    gpad [col 3] $t1
    gpad [col 4] $t0 -0.2

    # WDEN rail, joined to the one above
    rect m1 0 [expr {$t0 - 0.115}] $pitch [expr {$t0 + 0.115}]
    mcon [expr {[col 0] + 0.2}] $t0 x
    mcon [expr {[col 4] - 0.2}] $t0 x
    via1 $x_wden $t0 x
    rect m2 [expr {$x_wden - 0.07}] $t0 [expr {$x_wden + 0.07}] [expr {$h + 0.6}]

    # dq, dqb
    track $t1 $x_dq [col 1] [col 1]
    via1 $x_dq $t1 x
    track $t1 [col 3] $x_dqb [col 3]
    via1 $x_dqb $t1 x

    # outputs
    stub [term [col 0] L] 0.5 $t2
    stub [term [col 0] R] $t2 $yp
    track $t2 [term [col 0] L] $x_put [term [col 0] L] [term [col 0] R]
    bridge [term [col 0] L] [term [col 0] R] $t2
    via1 $x_put $t2 x
    stub [term [col 4] R] 0.5 $t2
    stub [term [col 4] L] $t2 $yp
    track $t2 $x_puc [term [col 4] R] [term [col 4] L] [term [col 4] R]
    bridge [term [col 4] L] [term [col 4] R] $t2
    via1 $x_puc $t2 x

    # metal2 up to the drivers and the pull-down strip, down to the latch
    foreach x [list $x_put $x_puc] { rect m2 [expr {$x - 0.07}] $t2 [expr {$x + 0.07}] [expr {$h + 6.8}] }
    rect m2 [expr {$x_dq - 0.07}] -3.1 [expr {$x_dq + 0.07}] [expr {$h + 1.6}]
    rect m2 [expr {$x_dqb - 0.07}] -3.1 [expr {$x_dqb + 0.07}] [expr {$h + 1.15}]
}

# ----------------------------------------------------------------------------
# data latch: D through a transmission gate while GCLK is low, held by a
# clocked inverter while it is high; the stored node is dq, its inverse dqb
# ----------------------------------------------------------------------------
proc data_latch {} {
    global pitch x_dq x_dqb strip_h
    set h $strip_h(data_latch)
    set t0 0.995
    set t1 1.455
    set t2 1.915
    set t3 2.375
    set t4 2.835
    set ytop [expr {$h - 0.8}]
    rails $h
    rect nwell -0.2 3.3 [expr {$pitch + 0.2}] [expr {$h + 0.2}]
    welltap $h

    foreach {n i} {tm_n 0 fm_na 1 fm_ne 2 inv_n 3 ick_n 4} { nmos $n [col $i] 0.42 }
    foreach {n i w} {fm_pe 0 0.42 fm_pa 1 0.42 tm_p 2 0.42 inv_p 3 0.84 ick_p 4 0.42} {
        fet $n pfet_01v8 $w 0.15 [col $i] [expr {$ytop - $w / 2.0}]
    }
    to_vss [term [col 1] L] 0.42
    to_vss [term [col 3] R] 0.42
    to_vss [term [col 4] R] 0.42
    foreach {i s w} {1 R 0.42 3 L 0.84 4 R 0.42} {
        set x [term [col $i] $s]
        set y [expr {$ytop - $w / 2.0}]
        mcon $x $y
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $h
    }

    bridge [term [col 0] R] [term [col 1] L] [expr {$ytop - 0.21}]
    bridge [term [col 1] R] [term [col 2] L] 0.51

    foreach {i w} {0 0.42 1 0.42 2 0.42 3 0.84 4 0.42} { gate [col $i] 0.72 [expr {$ytop - $w}] }
    gpad [col 0] $t2 0.2
    gpad [col 1] $t3
    gpad [col 2] $t0 -0.2
    gpad [col 3] $t4 -0.2
    gpad [col 4] $t0 0.2

    # dq: both transmission ends, the feedback drains and the inverter's gate
    stub [term [col 0] L] 0.5 [expr {$ytop - 0.1}]
    stub [term [col 2] R] 0.5 [expr {$ytop - 0.1}]
    track $t4 [term [col 0] L] [expr {[col 3] - 0.2}] [term [col 0] L] [term [col 2] R] [expr {[col 3] - 0.2}]
    via1 $x_dq $t4 x

    # D in through the transmission gate
    stub [term [col 0] R] 0.5 $t1
    stub [term [col 2] L] $t1 [expr {$ytop - 0.1}]
    track $t1 [term [col 0] R] [term [col 2] L] [term [col 0] R] [term [col 2] L]
    pin D m1 [expr {[col 1]}] $t1

    # dqb: inverter output to the feedback gates and up to the drivers
    stub [term [col 3] L] 0.5 $t3
    stub [term [col 3] R] $t3 [expr {$ytop - 0.1}]
    track $t3 [col 1] $x_dqb [col 1]
    mcon [term [col 3] L] $t3
    mcon [term [col 3] R] $t3
    via1 $x_dqb $t3 x

    # GCLK rail, and ckb from the local inverter to the gates of column 0
    rect m1 0 [expr {$t0 - 0.115}] $pitch [expr {$t0 + 0.115}]
    mcon [expr {[col 2] - 0.2}] $t0 x
    mcon [expr {[col 4] + 0.2}] $t0 x
    pin GCLK m1 0.1 $t0
    stub [term [col 4] L] 0.5 [expr {$ytop - 0.1}]
    track $t2 [expr {[col 0] + 0.2}] [term [col 4] L] [expr {[col 0] + 0.2}] [term [col 4] L]
}

# ----------------------------------------------------------------------------
# supplies: metal4 straps join the periphery's VSS and VVDD rails
# ----------------------------------------------------------------------------
set x_vss4  3.9
set x_vvdd4 1.4

# rail at y to a metal4 strap at xs, through a stack at x (metal3 jog between)
proc rail_tap {x xs y} {
    via1 $x $y x
    via2 $x $y
    rect m3 [expr {min($x,$xs) - 0.25}] [expr {$y - 0.25}] [expr {max($x,$xs) + 0.25}] [expr {$y + 0.25}]
    crect via3 $xs $y 0.32 0.32
    crect m4 $xs $y 0.33 0.33
}

# ----------------------------------------------------------------------------
# the column: array above y = 0, periphery strips below
# ----------------------------------------------------------------------------
load column
set top [array 0]

set y -0.25
set vss_rails [list $y]
set vvdd_rails {}
foreach {name height down} $strips {
    if {$down} {
        set frame [list $y -1]
    } else {
        set frame [list [expr {$y - $height}] 1]
    }
    set origin($name) [lindex $frame 0]
    $name
    set y [expr {$y - $height}]
    if {[llength $vss_rails] > [llength $vvdd_rails]} {
        lappend vvdd_rails $y
    } else {
        lappend vss_rails $y
    }
}
set frame {0 1}
set bottom [expr {$y - 0.17}]

# array VSS lines onto the first periphery rail
foreach x [list $x_vss $x_vss2] {
    rect m2 [expr {$x - 0.14}] -0.25 [expr {$x + 0.14}] 0
    via1 $x -0.25
}

# bitlines: metal2 in the array, metal3 from the bottom tap row to the drivers
set y_drv [expr {$origin(write_drivers) + 1.0}]
foreach x [list $x_bl $x_blb] {
    via2 $x 0.3
    rect m3 [expr {$x - 0.15}] $y_drv [expr {$x + 0.15}] 0.47
}
pin BL m2 $x_bl 0.3 0.2 0.2
pin BLB m2 $x_blb 0.3 0.2 0.2

# supply straps, with each rail's stack placed clear of the metal2 lines
foreach y $vss_rails x {3.5 3.9 3.9 3.9 3.2} {
    rail_tap $x $x_vss4 $y
}
foreach y $vvdd_rails x {1.4 1.6 1.4 0.7 1.4} {
    rail_tap $x $x_vvdd4 $y
}
rect m4 [expr {$x_vss4 - 0.165}] [lindex $vss_rails end] [expr {$x_vss4 + 0.165}] -0.25
rect m4 [expr {$x_vvdd4 - 0.165}] [lindex $vvdd_rails end] [expr {$x_vvdd4 + 0.165}] [lindex $vvdd_rails 0]
pin VSS m4 $x_vss4 -1.0 0.33 0.33
pin VVDD m4 $x_vvdd4 -5.0 0.33 0.33
pin VDD m2 $mid 0.3 0.28 0.28

# sense amplifier nodes that benches probe
set y [expr {$origin(sa_core) - 0.5}]
foreach {name x} [list oa $x_oa ob $x_ob xa $x_xa xb $x_xb tail $x_tail] { pin xsa_$name m2 $x $y }
pin xsa_qlb m2 $x_qlb [expr {$origin(sa_holder) + 0.5}]
pin xsa_ql m2 $x_qlin [expr {$origin(sa_holder) + 3.0}]

# ----------------------------------------------------------------------------
# output
# ----------------------------------------------------------------------------
select top cell
puts "column: width [format %.3f $pitch] um, height [format %.3f [expr {$top - $bottom}]] um"
gds write $out/column.gds
quit -noprompt
