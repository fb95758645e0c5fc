# int_caps: one device row between two wiring channels, feedback caps above

drc off
cellname create int_caps
load int_caps

proc on_grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc shape {layer x1 y1 x2 y2} {
  box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
  paint $layer
}

# channel tracks; NET/n is the N half's piece of a pair net, which lies on its partner's track
set pitch 0.6
set upper_base 5.0
set lower_base -1.2
array set upper_track {
  VSSA 0  VDDA 1  AOP 1  CHOPI 2  AON 2  POLI 3  OUTP 3  OUTN 3  RSTB 4  AIP 4
  PC 5  AIN 5  PCB 6  SUM_P 6  SUM_N 6  PP 7  REP 7  PPB 8  REF 8
  AOP/n 2  AON/n 1  AIP/n 5  AIN/n 4  REP/n 8  REF/n 7
}
array set lower_track {
  RST 0  CHOP 1  PP 1  POL 2  PPB 2  CHOPI 3  PC 3  POLI 4  PCB 4  RSTB 5
}
proc upper_y {net} { return [expr {$::upper_base + $::pitch * $::upper_track($net)}] }
proc lower_y {net} { return [expr {$::lower_base - $::pitch * $::lower_track($net)}] }

# via positions on each track, by net
array set upper_taps {}
array set lower_taps {}

proc via1 {x y} {
  shape metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  shape via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via3 {x y} {
  shape metal3 [expr {$x - 0.32}] [expr {$y - 0.2}] [expr {$x + 0.32}] [expr {$y + 0.2}]
  shape metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
  shape via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
  shape metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
  shape via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal1 stub from a device terminal to its net's track
proc stub_up {net x y} {
  set top [upper_y $net]
  shape metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $top
  via1 $x $top
  lappend ::upper_taps($net) $x
}

proc stub_down {net x y} {
  set bottom [lower_y $net]
  shape metal1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $y
  via1 $x $bottom
  lappend ::lower_taps($net) $x
}

# one transistor, centred on x: {left gate right} nets
set cursor 0.0
proc device {name type w l nets} {
  set half [expr {$l / 2.0 + 0.29}]
  set x [expr {$::cursor + $half}]
  set ::cursor [expr {$x + $half + 0.6}]
  if {$type eq "nfet"} {
    set bbox_half $half
    set bbox_bottom -0.44
    set pad -0.275
  } else {
    set bbox_half [expr {$l / 2.0 + 0.47}]
    set bbox_bottom -0.5
    set pad -0.32
  }
  box [on_grid [expr {$x - $bbox_half}]]um [on_grid $bbox_bottom]um [on_grid [expr {$x - $bbox_half}]]um [on_grid $bbox_bottom]um
  magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 m 1 guard 0 topc 0 botc 1

  lassign $nets left gate right
  set offset [expr {$l / 2.0 + 0.145}]
  stub_up $left [expr {$x - $offset}] [expr {$w / 2.0}]
  stub_up $right [expr {$x + $offset}] [expr {$w / 2.0}]
  stub_down $gate $x $pad
  if {$left eq $right} {
    # shorted dummy: join both sides on its track
    set y [upper_y $left]
    shape metal1 [expr {$x - $offset}] [expr {$y - 0.16}] [expr {$x + $offset}] [expr {$y + 0.16}]
  }
}

# substrate or well tap, one contact column
proc tap {kind net} {
  set x [expr {$::cursor + 0.25}]
  set ::cursor [expr {$x + 0.25 + 0.6}]
  shape ${kind}diff [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0
  shape ${kind}diffcont [expr {$x - 0.085}] 0.15 [expr {$x + 0.085}] 0.85
  shape locali [expr {$x - 0.085}] 0.07 [expr {$x + 0.085}] 0.93
  shape viali [expr {$x - 0.085}] 0.15 [expr {$x + 0.085}] 0.85
  shape metal1 [expr {$x - 0.115}] 0.09 [expr {$x + 0.115}] 0.91
  stub_up $net $x 0.5
  return $x
}

# metal3 jumper from a net's upper track to its lower track
proc jumper {net} {
  set x [expr {$::cursor + 0.5}]
  set ::cursor [expr {$x + 0.5}]
  set top [upper_y $net]
  set bottom [lower_y $net]
  shape metal3 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] $top
  via2 $x $top
  via2 $x $bottom
  lappend ::upper_taps($net) $x
  lappend ::lower_taps($net) $x
}

# control: inverters and phase drivers, PMOS in one well
set well_left $cursor
set cursor [expr {$cursor + 0.4}]
tap nsub VDDA
device MIV1 pfet 1 0.15 {VDDA CHOP CHOPI}
device MIV3 pfet 1 0.15 {VDDA POL POLI}
device MIV5 pfet 1 0.15 {VDDA RST RSTB}
device MPH1 pfet 0.42 0.5 {VDDA CHOPI PC}
device MPH3 pfet 0.42 0.5 {VDDA CHOP PCB}
device MPH5 pfet 0.42 1 {VDDA POLI PP}
device MPH7 pfet 0.42 1 {VDDA POL PPB}
set well_right [expr {$cursor - 0.6 + 0.3}]
shape nwell [expr {$well_left}] -0.65 $well_right 1.45
set cursor [expr {$well_right + 0.8}]

tap psub VSSA
device MIV2 nfet 0.5 0.15 {VSSA CHOP CHOPI}
device MIV4 nfet 0.5 0.15 {VSSA POL POLI}
device MIV6 nfet 0.5 0.15 {VSSA RST RSTB}
device MPH2 nfet 1 0.15 {VSSA CHOPI PC}
device MPH4 nfet 1 0.15 {VSSA CHOP PCB}
device MPH6 nfet 1 0.15 {VSSA POLI PP}
device MPH8 nfet 1 0.15 {VSSA POL PPB}

# phases down to the switch gates
set cursor [expr {$cursor + 0.4}]
foreach net {CHOPI POLI PP PPB PC PCB RSTB} { jumper $net }
set cursor [expr {$cursor + 0.6}]

# switch core, P side outward to the axis, then its mirror
tap psub VSSA
device MCO1 nfet 4 0.15 {AOP PCB OUTP}
device MCO4 nfet 4 0.15 {AON PC OUTP}
device MR1 nfet 3 0.15 {OUTP RST SUM_P}
device MD1 nfet 1.5 0.15 {SUM_P RSTB SUM_P}
device MCI1 nfet 1 0.15 {AIN PCB SUM_P}
device MCI3 nfet 1 0.15 {AIP PC SUM_P}
device MS1 nfet 1 0.15 {REP PP SUM_P}
device MS4 nfet 1 0.15 {REF PPB SUM_P}
set axis [tap psub VSSA]
device MS3 nfet 1 0.15 {SUM_N PPB REP/n}
device MS2 nfet 1 0.15 {SUM_N PP REF/n}
device MCI4 nfet 1 0.15 {SUM_N PC AIN/n}
device MCI2 nfet 1 0.15 {SUM_N PCB AIP/n}
device MD2 nfet 1.5 0.15 {SUM_N RSTB SUM_N}
device MR2 nfet 3 0.15 {SUM_N RST OUTN}
device MCO3 nfet 4 0.15 {OUTN PC AOP/n}
device MCO2 nfet 4 0.15 {OUTN PCB AON/n}
set core_right [tap psub VSSA]

# gate tracks run on to the core's far tap, so both halves lie over the same tracks
foreach net {RST PP PPB PC PCB RSTB} { lappend lower_taps($net) $core_right }

# Pairs swap tracks over the axis tap, so each N-side stub is exactly as long as its P-side
# twin's. The lower net steps up on metal3 and the upper one steps down and over on metal4.
proc crossover {low high} {
  set y_low [upper_y $low]
  set y_high [upper_y $high]
  set x0 [expr {$::axis - 0.9}]
  set x1 $::axis
  set x2 [expr {$::axis + 0.9}]

  shape metal3 [expr {$x1 - 0.17}] $y_low [expr {$x1 + 0.17}] $y_high
  via2 $x1 $y_low
  via2 $x1 $y_high
  lappend ::upper_taps($low) $x1
  lappend ::upper_taps($low/n) $x1

  shape metal3 [expr {$x0 - 0.2}] $y_low [expr {$x0 + 0.2}] $y_high
  via2 $x0 $y_high
  via3 $x0 $y_low
  shape metal4 $x0 [expr {$y_low - 0.2}] $x2 [expr {$y_low + 0.2}]
  via3 $x2 $y_low
  via2 $x2 $y_low
  lappend ::upper_taps($high) $x0
  lappend ::upper_taps($high/n) $x2
}
crossover AOP AON
crossover AIP AIN
crossover REP REF

# feedback caps: top plate (metal4) to SUM, bottom plate (metal3) to OUT
proc feedback_cap {name cx cy side sum out} {
  box [on_grid [expr {$cx - 2.795}]]um [on_grid [expr {$cy - 2.065}]]um [on_grid [expr {$cx - 2.795}]]um [on_grid [expr {$cy - 2.065}]]um
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 3.73 l 3.73 nx 1 ny 1
  if {$side < 0} {
    select cell $name
    sideways
    select clear
  }

  # top plate down to a via stack off the bottom plate
  set xt [expr {$cx - $side * 0.7}]
  set yv [expr {$cy - 3.515}]
  shape metal4 [expr {$xt - 0.3}] [expr {$yv - 0.3}] [expr {$xt + 0.3}] [expr {$cy - 1.0}]
  shape metal3 [expr {$xt - 0.2}] [expr {$yv - 0.2}] [expr {$xt + 0.2}] [expr {$yv + 0.2}]
  shape via3 [expr {$xt - 0.16}] [expr {$yv - 0.16}] [expr {$xt + 0.16}] [expr {$yv + 0.16}]
  set ys [upper_y $sum]
  shape metal3 [expr {$xt - 0.2}] $ys [expr {$xt + 0.2}] $yv
  via2 $xt $ys
  lappend ::upper_taps($sum) $xt

  set xb [expr {$cx + $side * 1.8}]
  set yo [upper_y $out]
  shape metal3 [expr {$xb - 0.2}] $yo [expr {$xb + 0.2}] [expr {$cy - 1.5}]
  via2 $xb $yo
  lappend ::upper_taps($out) $xb
}

set cap_y 13.2
feedback_cap CFP [expr {$axis - 3.6}] $cap_y 1 SUM_P OUTP
feedback_cap CFN [expr {$axis + 3.6}] $cap_y -1 SUM_N OUTN

# unused ports: VCM_B and VOCM pass by on their own pads
set spare_y [expr {$lower_base - $pitch * 7}]
set spare_x [expr {$axis - 1.0}]
foreach net {VCM_B VOCM} {
  shape metal2 $spare_x [expr {$spare_y - 0.15}] [expr {$spare_x + 0.8}] [expr {$spare_y + 0.15}]
  set spare($net) [list $spare_x $spare_y]
  set spare_x [expr {$spare_x + 1.2}]
}

# tracks: one metal2 segment for each net on each channel, checked for overlaps
proc draw_tracks {channel} {
  upvar #0 ${channel}_taps taps
  upvar #0 ${channel}_track track
  set segments {}
  foreach net [array names taps] {
    set xs [lsort -real $taps($net)]
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {[lindex $xs end] + 0.3}]
    set y [${channel}_y $net]
    shape metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    set ::extent($net) [list $x1 $y]
    lappend segments [list $track($net) $x1 $x2 $net]
  }
  set segments [lsort -index 1 -real $segments]
  foreach a $segments {
    foreach b $segments {
      if {[lindex $a 0] != [lindex $b 0] || [lindex $a 3] eq [lindex $b 3]} continue
      if {[lindex $b 1] >= [lindex $a 1] && [lindex $b 1] < [lindex $a 2] + 0.3} {
        error "$channel track [lindex $a 0]: [lindex $a 3] runs into [lindex $b 3]"
      }
    }
  }
}
draw_tracks upper
draw_tracks lower

# ports in the schematic's order, labelled at the left end of their track
set index 1
foreach net {REP REF SUM_P SUM_N OUTP OUTN AIP AIN AOP AON POL CHOP RST VCM_B VOCM VDDA VSSA} {
  if {[info exists spare($net)]} {
    lassign $spare($net) x y
  } else {
    lassign $extent($net) x y
  }
  box [on_grid $x]um [on_grid [expr {$y - 0.15}]]um [on_grid [expr {$x + 0.3}]]um [on_grid [expr {$y + 0.15}]]um
  label $net c metal2
  port make $index
  incr index
}

gds write int_caps.gds
quit -noprompt
