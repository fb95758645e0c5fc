# Magic script for the OTA: kit PCells in two rows around one routing channel
# (PMOS above, NMOS below), the Miller caps and nulling resistors in a row under
# the NMOS, VDDA along the top and VSSA along the bottom. Written to ota.gds in
# the working folder.

drc off
snap internal
load ota -force
box 0 0 0 0

# geometry helpers, all in um on the 5 nm grid
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}

proc via {type x y size} {
    set h [expr {$size / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# metal1 to metal3 stack
proc stack13 {x y} {
    via via1 $x $y 0.32
    via via2 $x $y 0.4
}

# channel tracks, metal2, from the PMOS side down. FAST is the one net that
# the testbench's copies share, so it runs between VDDA and FASTB, away from
# every differential net. Shields (VDDA.1, VSSA.1, VSSA.2) keep the outputs off
# the bias lines and give OUTP and OUTN the same neighbours. FP and FN, and ZP
# and ZN, each share one track split at the axis.
# INP and INN lie between two VDDA shields, off VOCM and TAIL. After a step
# the inputs' common mode moves, held only by the integrator's caps, and any
# coupling that INP and INN do not share turns that move into an output error.
set order {VDDA FAST FASTB VDDA.1 TAIL VDDA.2 INP INN VDDA.3 VOCM CS1 CS2 PBF PB VSSA.1
    OUTP OUTN VSSA.2 FP|FN ZP|ZN NB NBF CMC CY VSSA}
set shields {VDDA.1 VDDA.2 VDDA.3 VSSA.1 VSSA.2}
set pitch 0.6
set ytop 0.0
set i 0
set nets {}
foreach entry $order {
    foreach net [split $entry |] {
        set track($net) [expr {$ytop - $i * $pitch}]
        set span($net) {}
        lappend nets $net
    }
    incr i
}
set ybottom [expr {$ytop - ($i - 1) * $pitch}]
set yp [expr {$ytop + 1.0}]
set yn [expr {$ybottom - 1.0}]

set verticals {}

# a metal1 line from a device terminal to its track
proc drop {net x yfrom} {
    global track span verticals
    set yt $track($net)
    set y0 [expr {min($yt, $yfrom) - 0.13}]
    set y1 [expr {max($yt, $yfrom)}]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    via via1 $x $yt 0.32
    lappend span($net) $x
    lappend verticals [list $net [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1]
    lappend verticals [list $net [expr {$x - 0.16}] [expr {$yt - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.16}]]
}

# a metal3 line from a stack at (x, yfrom) to its track
proc riser {net x yfrom} {
    global track span
    set yt $track($net)
    rect metal3 [expr {$x - 0.15}] [expr {min($yt, $yfrom) - 0.16}] \
        [expr {$x + 0.15}] [expr {max($yt, $yfrom) + 0.16}]
    via via2 $x $yt 0.4
    lappend span($net) $x
}

# one transistor: kit PCell, w a finger, gate net, nets of the even and odd
# diffusion strips, body net. PMOS sit on the channel's top edge, NMOS hang
# from its bottom edge. Every strip, the gate and the guard ring drop in metal1
# to the channel. A flipped device takes its gate out on the left.
proc mos {name model w l nf gate even odd body x {flip 0}} {
    global yp yn
    set pmos [string match *pfet* $model]
    if {$pmos} {
        box [g $x]um [g $yp]um [g $x]um [g $yp]um
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 \
            topc 1 botc 0 viagl 100
    } else {
        box [g $x]um [g $yn]um [g $x]um [g $yn]um
        magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 \
            topc 0 botc 1 viagl 100
    }
    set fb [cellname list property [instance list celldef $name] FIXED_BBOX]
    set width [expr {([lindex $fb 2] - [lindex $fb 0]) / 200.0}]
    set height [expr {([lindex $fb 3] - [lindex $fb 1]) / 200.0}]
    if {$pmos} {
        set y0 $yp
    } else {
        select cell $name
        move s [g $height]um
        select clear
        set y0 [expr {$yn - $height}]
    }
    if {$flip} {
        select cell $name
        set before [box values]
        sideways
        if {[box values] ne $before} { error "$name moved when flipped" }
        select clear
    }
    set x1 [expr {$x + $width}]
    set y1 [expr {$y0 + $height}]
    global extent
    lappend extent $x [expr {$x1 + 0.6}] $y0 $y1
    set cx [expr {$x + $width / 2.0}]
    set fp [expr {$l + 0.29}]
    set pad [expr {max($l / 2.0 - 0.02, 0.145)}]

    # gate pads joined and taken out past the ring's side
    if {$pmos} {
        set gb0 [expr {$y1 - 0.63}]
        set gb1 [expr {$y1 - 0.40}]
        set send $y0
        set sfrom [expr {$y0 + 0.5}]
    } else {
        set gb0 [expr {$y0 + 0.395}]
        set gb1 [expr {$y0 + 0.625}]
        set send $y1
        set sfrom [expr {$y1 - 0.5}]
    }
    set gx0 [expr {$cx + (0.5 - $nf / 2.0) * $fp - $pad}]
    if {$flip} {
        rect metal1 [expr {$x - 0.53}] $gb0 [expr {2 * $cx - $gx0}] $gb1
        drop $gate [expr {$x - 0.415}] [expr {($gb0 + $gb1) / 2.0}]
    } else {
        rect metal1 $gx0 $gb0 [expr {$x1 + 0.53}] $gb1
        drop $gate [expr {$x1 + 0.415}] [expr {($gb0 + $gb1) / 2.0}]
    }

    # diffusion strips
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx + ($k - $nf / 2.0) * $fp}]
        drop [expr {$k % 2 ? $odd : $even}] $sx $sfrom
    }

    # guard ring
    drop $body [expr {$flip ? $x1 : $x}] [expr {$pmos ? $y0 + 0.3 : $y1 - 0.3}]
    return $x1
}

# a row of devices from x outwards, dir +1 to the right, -1 to the left
proc row {dir x gap devices} {
    foreach d $devices {
        lassign $d name model w l nf gate even odd body flip
        if {$flip eq ""} { set flip 0 }
        set fp [expr {$l + 0.29}]
        if {$dir > 0} {
            set x [mos $name $model $w $l $nf $gate $even $odd $body $x $flip]
            set x [expr {$x + $gap}]
        } else {
            # place at a trial spot to learn the width, then at its own
            set est [expr {$nf * $fp + 1.14}]
            set x1 [mos $name $model $w $l $nf $gate $even $odd $body [expr {$x - $est}] $flip]
            if {abs($x1 - $x) > 0.001} {
                error "width estimate of $name is off by [expr {$x1 - $x}] um"
            }
            set x [expr {$x - $est - $gap}]
        }
    }
    return $x
}

set extent {}

# PMOS row: input pair on the axis, tail and clamps beside it, output loads
# outside, speed select to the left, CMFB to the right. The fast tail MT2 keeps
# one 15 um finger: drawn as three 5 um fingers it gave a larger tail current at
# ff_125C_1v98, where the CMFB then lost the output common mode (84 mV).
# The other wide devices are fingered, and their parallel fingers merge in LVS.
# MIN is flipped, so the pair is a mirror image about the axis and both gates
# leave toward it.
set gap_p 1.9
set xr [row 1 [expr {$gap_p / 2.0}] $gap_p {
    {MIN  pfet_01v8_lvt 9    0.6 2 INN  TAIL FN   VDDA 1}
    {MCL2 pfet_01v8_lvt 1.2  0.6 1 VOCM TAIL FN   VDDA}
    {MT2  pfet_01v8     15   1   1 PBF  VDDA TAIL VDDA}
    {MON1 pfet_01v8     3.75 0.5 2 PB   VDDA OUTN VDDA}
    {MON2 pfet_01v8     3.75 0.5 6 PBF  VDDA OUTN VDDA}
}]
set xl [row -1 [expr {-$gap_p / 2.0}] $gap_p {
    {MIP  pfet_01v8_lvt 9    0.6 2 INP  TAIL FP   VDDA}
    {MCL1 pfet_01v8_lvt 1.2  0.6 1 VOCM TAIL FP   VDDA}
    {MT1  pfet_01v8     5    1   1 PB   VDDA TAIL VDDA}
    {MOP1 pfet_01v8     3.75 0.5 2 PB   VDDA OUTP VDDA}
    {MOP2 pfet_01v8     3.75 0.5 6 PBF  VDDA OUTP VDDA}
}]
set core_left $xl
set xl [row -1 $xl $gap_p {
    {MGN2 pfet_01v8     1    0.15 1 FASTB NB   NBF  VDDA}
    {MGP2 pfet_01v8     1    0.15 1 FASTB PB   PBF  VDDA}
    {MGP3 pfet_01v8     0.5  0.15 1 FAST  VDDA PBF  VDDA}
    {MFI1 pfet_01v8     1    0.15 1 FAST  VDDA FASTB VDDA}
}]
set xr [row 1 $xr $gap_p {
    {MC1  pfet_01v8     0.6  1   1 PB   VDDA CS1  VDDA}
    {MC2  pfet_01v8     0.42 1   1 PBF  VDDA CS1  VDDA}
    {MSP  pfet_01v8_lvt 2    0.5 1 OUTP CS1  CMC  CS1}
    {MRP  pfet_01v8_lvt 2    0.5 1 VOCM CS1  CY   CS1}
    {MRN  pfet_01v8_lvt 2    0.5 1 VOCM CS2  CY   CS2}
    {MSN  pfet_01v8_lvt 2    0.5 1 OUTN CS2  CMC  CS2}
    {MC4  pfet_01v8     0.42 1   1 PBF  VDDA CS2  VDDA}
    {MC3  pfet_01v8     0.6  1   1 PB   VDDA CS2  VDDA}
}]

# NMOS row: first-stage loads on the axis, drivers outside them
set gap_n 1.2
set nr [row 1 [expr {$gap_n / 2.0}] $gap_n {
    {MLN3 nfet_01v8     2    1   1 CMC  VSSA FN   VSSA}
    {MLN1 nfet_01v8     1    2   1 NB   VSSA FN   VSSA}
    {MLN2 nfet_01v8     4.4  2   1 NBF  VSSA FN   VSSA}
    {MDN  nfet_01v8_lvt 3.75 0.5 4 FN   VSSA OUTN VSSA}
}]
set nl [row -1 [expr {-$gap_n / 2.0}] $gap_n {
    {MLP3 nfet_01v8     2    1   1 CMC  VSSA FP   VSSA}
    {MLP1 nfet_01v8     1    2   1 NB   VSSA FP   VSSA}
    {MLP2 nfet_01v8     4.4  2   1 NBF  VSSA FP   VSSA}
    {MDP  nfet_01v8_lvt 3.75 0.5 4 FP   VSSA OUTP VSSA}
}]
# speed select NMOS left of its PMOS, clear of their drops
set nl [row -1 [expr {min($nl, $xl - 1.0)}] $gap_n {
    {MGN3 nfet_01v8     0.5  0.15 1 FASTB VSSA NBF VSSA}
    {MGN1 nfet_01v8     1    0.15 1 FAST  NB   NBF VSSA}
    {MGP1 nfet_01v8     1    0.15 1 FAST  PB   PBF VSSA}
    {MFI2 nfet_01v8     0.5  0.15 1 FAST  VSSA FASTB VSSA}
}]
set nr [row 1 $nr $gap_n {
    {MCX  nfet_01v8     2    1   1 CMC  VSSA CMC  VSSA}
    {MCY  nfet_01v8     2    1   1 CY   VSSA CY   VSSA}
}]

set xmin [tcl::mathfunc::min {*}[lmap {a b c d} $extent {set a}]]
set xmax [tcl::mathfunc::max {*}[lmap {a b c d} $extent {set b}]]
set ymin [tcl::mathfunc::min {*}[lmap {a b c d} $extent {set c}]]
set ymax [tcl::mathfunc::max {*}[lmap {a b c d} $extent {set d}]]

# Miller caps and nulling resistors, mirrored about the axis
set cap_top [expr {$ymin - 1.5}]
# Miller caps: side cw; the PCell is cw + 1.86 um wide and cw + 0.4 um tall about its centre, and
# its top plate is reached cw/2 - 0.2 um from the centre
set cw 7
set ch [expr {$cw / 2.0 + 0.2}]
set cap_y [expr {$cap_top - $ch}]
# nulling resistors: body length rl; they keep their top where the caps' top is and reach below
# them. rh is half the PCell's height (3.91 um at 2 um of body), rc the heads' contacts from centre.
set rl 7
set rh [expr {3.91 + ($rl - 2) / 2.0}]
set rc [expr {2.0 + ($rl - 2) / 2.0}]
set res_y [expr {$cap_top - 0.29 - $rh}]
foreach {name res side} {CCP RZP -1 CCN RZN 1} {
    set out [expr {$side < 0 ? "OUTP" : "OUTN"}]
    set z [expr {$side < 0 ? "ZP" : "ZN"}]
    set f [expr {$side < 0 ? "FP" : "FN"}]

    # cap: top plate on Z, bottom plate on the output
    set cx [expr {$side * 9.0}]
    set cwx [expr {$cw / 2.0 + 0.93}]
    box [g [expr {$cx - $cwx}]]um [g [expr {$cap_y - $ch}]]um [g [expr {$cx - $cwx}]]um [g [expr {$cap_y - $ch}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cw l $cw
    if {$side > 0} {
        select cell $name
        sideways
        select clear
    }
    set zx [expr {$cx + $side * ($cw / 2.0 - 0.2)}]
    rect metal4 [expr {$zx - 0.3}] [expr {$cap_y + $ch - 1.2}] [expr {$zx + 0.3}] [expr {$cap_top + 2.0}]
    via via3 $zx [expr {$cap_top + 1.7}] 0.4
    riser $z $zx [expr {$cap_top + 1.7}]
    set ox [expr {$cx - $side * 2.5}]
    rect metal3 [expr {$ox - 0.3}] [expr {$cap_top - 0.5}] [expr {$ox + 0.3}] [expr {$cap_top + 0.2}]
    riser $out $ox $cap_top

    # resistor beside the cap's outer edge, its ring on VSSA
    set rx [expr {$side * 17.5}]
    box [g [expr {$rx - 0.74}]]um [g [expr {$res_y - $rh + 0.265}]]um [g [expr {$rx - 0.74}]]um [g [expr {$res_y - $rh + 0.265}]]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $res w 0.35 l $rl viagl 100
    # FP and FN take the upper head, whose riser is the shorter, since wiring on them lowers the
    # second pole; ZP and ZN take the lower one
    stack13 $rx [expr {$res_y + $rc}]
    riser $f $rx [expr {$res_y + $rc}]
    stack13 $rx [expr {$res_y - $rc}]
    set bx [expr {$rx + $side * 1.2}]
    rect metal3 [expr {min($rx, $bx) - 0.15}] [expr {$res_y - $rc - 0.15}] [expr {max($rx, $bx) + 0.15}] [expr {$res_y - $rc + 0.15}]
    riser $z $bx [expr {$res_y - $rc}]
    lappend ring_taps [expr {$rx - 0.74}]
}

# rails
set rail_n0 [expr {min($cap_y - $ch, $res_y - $rh) - 1.5}]
set rail_n1 [expr {$rail_n0 - 1.5}]
set rail_p0 [expr {$ymax + 1.0}]
set rail_p1 [expr {$rail_p0 + 1.5}]
set left [expr {$xmin - 1.5}]
set right [expr {$xmax + 1.0}]
rect metal3 $left $rail_p0 $right $rail_p1
rect metal3 $left $rail_n1 $right $rail_n0
foreach x [list [expr {$left + 0.5}] [expr {$right - 0.5}]] {
    riser VDDA $x $rail_p0
    riser VSSA $x $rail_n0
    foreach shield $shields {
        if {[string match VDDA* $shield]} {
            riser $shield $x $rail_p0
        } else {
            riser $shield $x $rail_n0
        }
    }
}
foreach x $ring_taps {
    stack13 $x [expr {$res_y - $rh + 0.51}]
    rect metal3 [expr {$x - 0.15}] $rail_n0 [expr {$x + 0.15}] [expr {$res_y - $rh + 0.51}]
}

# The input tracks stop at the pair, where their ports are labelled, since
# their wiring slows the integrator's step. Both share one span, so a drop
# that crosses one crosses the other.
set pair [concat $span(INP) $span(INN)]
set span(INP) $pair
set span(INN) $pair

# tracks
foreach net $nets {
    if {[llength $span($net)] == 0} continue
    set a [tcl::mathfunc::min {*}$span($net)]
    set b [tcl::mathfunc::max {*}$span($net)]
    if {$net in {OUTP OUTN VOCM FAST PB NB}} { set a [expr {$left + 0.2}] }
    rect metal2 [expr {$a - 0.3}] [expr {$track($net) - 0.2}] [expr {$b + 0.3}] [expr {$track($net) + 0.2}]
}

# metal1 drops of two nets must not meet in the channel
set clash 0
foreach p $verticals {
    lassign $p n1 a0 b0 a1 b1
    foreach q $verticals {
        lassign $q n2 c0 d0 c1 d1
        if {$a0 < $c1 + 0.14 && $c0 < $a1 + 0.14 && $b0 < $d1 + 0.14 && $d0 < $b1 + 0.14} {
            if {$n1 ne $n2} {
                puts "CLASH $n1 at [g $a0] [g $b0] with $n2 at [g $c0] [g $d0]"
                incr clash
            } elseif {$a0 < $c0 && $c0 > $a1 && $b1 - $b0 < 0.4 && $d1 - $d0 < 0.4} {
                # two landings of one net too close for a gap: join them
                set yt $track($n1)
                rect metal1 $a0 [expr {$yt - 0.16}] $c1 [expr {$yt + 0.16}]
            }
        }
    }
}

# ports in the schematic's order, internal nets named for probes
set index 1
foreach net {INP INN OUTP OUTN VOCM FAST PB NB} {
    set x [expr {$left + 0.2}]
    if {$net in {INP INN}} { set x [expr {[tcl::mathfunc::min {*}$pair] - 0.3}] }
    box [g $x]um [g [expr {$track($net) - 0.15}]]um [g [expr {$x + 0.3}]]um [g [expr {$track($net) + 0.15}]]um
    label $net c metal2
    port make $index
    incr index
}
box [g $left]um [g $rail_p0]um [g [expr {$left + 1.5}]]um [g $rail_p1]um
label VDDA c metal3
port make $index
incr index
box [g $left]um [g $rail_n1]um [g [expr {$left + 1.5}]]um [g $rail_n0]um
label VSSA c metal3
port make $index
foreach net {CMC CY FP FN ZP ZN TAIL CS1 CS2 PBF NBF FASTB} {
    set x [lindex $span($net) 0]
    box [g [expr {$x - 0.1}]]um [g [expr {$track($net) - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$track($net) + 0.1}]]um
    label $net c metal2
}

select top cell
puts "OTA size [box size] clash $clash"
gds write ota.gds
quit -noprompt
