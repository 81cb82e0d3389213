# Run by make layout from the project root. Coordinates are in um from the centre of the ring,
# and each stage is drawn once, in the frame of stage 1 at the top of the square.

drc off
cellname rename (UNNAMED) vco_stage
set output build/layout
file mkdir $output
cd $output

# load would read back cells of an earlier run, so start from an empty folder
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }

# HELPERS

proc f {value} { return [format %.3f $value] }

proc area {x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values [f $left]um [f $bottom]um [f $right]um [f $top]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc cut {x y size} {
    set half [expr {$size / 2.0}]
    area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} { cut $x $y 0.17; sky130::mcon_draw }
proc via1 {x y} { cut $x $y 0.26; sky130::via1_draw }
proc via2 {x y} { cut $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { cut $x $y 0.32; sky130::via3_draw }

# via2 and via3 stacked, with a met3 landing large enough for its minimum area
proc via23 {x y} {
    via2 $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}

proc via123 {x y} {
    via1 $x $y
    via23 $x $y
}

# metal4 from y up to the VDD ring, stepping down to metal3 under the VBP ring
proc vddriser {x y} {
    global ringvbp ringvdd
    set step [expr {$ringvbp - 0.8}]
    rect metal4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] $step
    via3 $x $step
    rect metal3 [expr {$x - 0.25}] [expr {$step - 0.25}] [expr {$x + 0.25}] [expr {$step + 0.25}]
    rect metal3 [expr {$x - 0.22}] $step [expr {$x + 0.22}] $ringvdd
    rect metal3 [expr {$x - 0.25}] [expr {$ringvdd - 0.25}] [expr {$x + 0.25}] [expr {$ringvdd + 0.25}]
    via3 $x $ringvdd
}

proc place {cell x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [f $x]um [f $y]um
}

# tap ring through the centres of its contacts
proc tapring {contact diffusion x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    suspendall
    tech unlock *
    sky130::guard_ring_draw $contact $diffusion
    tech revert
    resumeall
}

# one segment of a square ring of metal4 at distance radius from the centre, in the frame of stage 1
proc ringside {radius width} {
    set half [expr {$width / 2.0}]
    rect metal4 [expr {-$radius - $half}] [expr {$radius - $half}] [expr {$radius + $half}] [expr {$radius + $half}]
}

# DEVICES
# Two-finger units are abutted on their outer source strips, so a row of units forms one
# diffusion with fingers in the order of the list.

set nunit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 3 l 0.15 nf 2 guard 0]
set punit [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 3 l 0.45 nf 2 guard 0]
set tlength 1
set tail [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 8 l $tlength nf 4 viagr 100]
set rlength 3
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l $rlength viagr 100]
set dummy [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1]
set kick [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 15 nf 1]

set npitch 0.96   ;# two fingers of the nfet unit
set ppitch 1.48   ;# two fingers of the pfet unit

# FLOORPLAN
# The deep n-well is the square |x|, |y| < 23. Stage 1 holds the band 13 < y < 22 and
# -22 < x < 13, with its inputs at the west end; the tails lie outside the deep n-well.

set half 22.0
set yc 17.5                   ;# centre line of the pair and the loads
set px0 -11.5                 ;# first unit of the pair
set lx0 -3.6                  ;# first unit of the loads
set xout 11.7                 ;# outputs step up to metal3
set tx -8.0                   ;# tail
set ty 30.6
set rx 0.1                    ;# degeneration resistor
set ry [expr {34.2 - $rlength / 2.0}]   ;# upper head on the VSS ring
set dy 35.2                   ;# buffer dummies
set ringvbp 24.0
set ringvdd 24.9
set ringvbn 26.22
set ringvss 35.8

# input tracks of the pair, above and below it
set inp_top [expr {$yc + 2.95}]
set inn_top [expr {$yc + 3.95}]
set inp_bottom [expr {$yc - 2.95}]
set inn_bottom [expr {$yc - 3.95}]

# ROW DRAWING

# nfet row: cs, drain bar and gate connections are wired by the caller
proc nrow {x0 y count} {
    global nunit npitch
    for {set k 0} {$k < $count} {incr k} {
        place $nunit [expr {$x0 + $k * $npitch}] $y
    }
}

proc prow {x0 y count} {
    global punit ppitch
    for {set k 0} {$k < $count} {incr k} {
        place $punit [expr {$x0 + $k * $ppitch}] $y
    }
}

# Dummy nfet unit: gate, drain and both sources on the well's own net. Each gate pad is
# joined to the drain strip and its neighbouring source strip by solid metal1 down to the
# source bar, because the loop of strips and bridges otherwise leaves holes below the 0.14 um2
# that KLayout's m1.7 allows.
proc ndummy {x y bar} {
    rect metal1 [expr {$x - 0.115}] [expr {$bar - 0.13}] [expr {$x + 0.595}] [expr {$y + 1.89}]
    rect metal1 [expr {$x - 0.595}] [expr {$y - 1.89}] [expr {$x + 0.115}] [expr {$bar + 0.13}]
    rect metal1 [expr {$x - 0.6}] [expr {$bar - 0.13}] [expr {$x + 0.6}] [expr {$bar + 0.13}]
    foreach strip {-0.48 0 0.48} { via1 [expr {$x + $strip}] $bar }
}

# nfet unit driven from two tracks: the right finger's pad is on top, the left one's below
proc ngate {x y top bottom} {
    set right [expr {$x + 0.24}]
    set left [expr {$x - 0.24}]
    rect metal1 [expr {$right - 0.145}] [expr {$y + 1.66}] [expr {$right + 0.145}] [expr {$top + 0.13}]
    via1 $right $top
    rect metal1 [expr {$left - 0.145}] [expr {$bottom - 0.13}] [expr {$left + 0.145}] [expr {$y - 1.66}]
    via1 $left $bottom
}

# pfet unit pads: both ends of both fingers carry a contact; the lower pair is joined for area
proc pbottom {x y} {
    rect metal1 [expr {$x - 0.575}] [expr {$y - 1.935}] [expr {$x + 0.575}] [expr {$y - 1.705}]
}

# diode-connected pfet unit (also the dummies): upper pads bridged to the drain strip
proc pdiode {x y} {
    rect metal1 [expr {$x - 0.575}] [expr {$y + 1.705}] [expr {$x + 0.575}] [expr {$y + 1.935}]
    rect metal1 [expr {$x - 0.115}] [expr {$y + 1.4}] [expr {$x + 0.115}] [expr {$y + 1.935}]
    pbottom $x $y
}

# pfet unit with its gate on a track above
proc pgate {x y track} {
    rect metal1 [expr {$x - 0.575}] [expr {$y + 1.705}] [expr {$x + 0.575}] [expr {$y + 1.935}]
    rect metal1 [expr {$x - 0.145}] [expr {$y + 1.705}] [expr {$x + 0.145}] [expr {$track + 0.13}]
    via1 $x $track
    pbottom $x $y
}

# Tail and its resistor. The drains join on a bar at cs, the sources on a bar that runs to
# the lower resistor terminal, the lower gate pads on a bar that climbs to the VBN ring.
proc tailcell {x y xr yr cs_x} {
    global tail tlength resistor rlength ringvbn ringvss
    set pitch [expr {$tlength + 0.29}]   ;# strip to strip
    place $tail $x $y
    place $resistor $xr $yr
    set csbar [expr {$y - 2.0}]
    rect metal2 [expr {$x - $pitch - 0.2}] [expr {$csbar - 0.2}] [expr {max($x + $pitch + 0.2, $cs_x + 0.2)}] [expr {$csbar + 0.2}]
    foreach strip {-1 1} { via1 [expr {$x + $strip * $pitch}] $csbar }
    via2 $cs_x $csbar
    rect metal2 [expr {min($x - 2 * $pitch - 0.2, $xr - 0.2)}] [expr {$y - 0.2}] [expr {max($x + 2 * $pitch + 0.2, $xr + 0.2)}] [expr {$y + 0.2}]
    foreach strip {-2 0 2} { via1 [expr {$x + $strip * $pitch}] $y }
    set lower [expr {$yr - $rlength / 2.0 - 1.0}]
    rect metal2 [expr {$xr - 0.2}] [expr {min($lower, $y)}] [expr {$xr + 0.2}] [expr {max($lower, $y)}]
    via1 $xr $lower
    rect metal1 [expr {$x - 2 * $pitch + 0.165}] [expr {$y - 4.6}] [expr {$x + 2 * $pitch - 0.165}] [expr {$y - 4.16}]
    via123 $x $ringvbn
    via123 [expr {$x + 2 * $pitch + 0.57}] [expr {$ringvss - 0.55}]
    via123 $xr $ringvss
    via123 [expr {$xr + 1.27}] $ringvss
}

# STAGE
# vco_stage: pair, loads, tail and the output run, in the frame of stage 1

load vco_stage

# wells: the pair sits in a p-well island of the n-well that fills the deep n-well
rect nwell [expr {-$half}] [expr {$half - 9.0}] 13.0 $half
rect pwell [expr {$px0 - 1.3}] [expr {$yc - 2.65}] [expr {$px0 + 6.11}] [expr {$yc + 2.65}]

# input pair: dummy A B B A dummy, A is xin1 (INP to OUTN), B is xin2 (INN to OUTP)
nrow $px0 $yc 6
set csbar $yc
set outn [expr {$yc - 1.2}]
set outp [expr {$yc + 1.2}]
set units {dummy a b b a dummy}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$px0 + $k * $npitch}]
    switch [lindex $units $k] {
        dummy { ndummy $x $yc $csbar }
        a { ngate $x $yc $inp_top $inp_bottom; via1 $x $outn }
        b { ngate $x $yc $inn_top $inn_bottom; via1 $x $outp }
    }
}
foreach j {1 2 3 4 5} { via1 [expr {$px0 - 0.48 + $j * $npitch}] $csbar }

# p-well tap ring on the common source
set ring_left [expr {$px0 - 1.01}]
set ring_right [expr {$px0 + 5.81}]
tapring psc psd $ring_left [expr {$yc - 2.35}] $ring_right [expr {$yc + 2.35}]
foreach x [list $ring_left $ring_right] { mcon $x $csbar; via1 $x $csbar }
rect metal2 [expr {$px0 - 1.3}] [expr {$csbar - 0.2}] [expr {$px0 + 6.0}] [expr {$csbar + 0.2}]

# input tracks run west to the crossing with the previous stage's outputs
foreach track [list $inp_top $inn_top $inp_bottom $inn_bottom] {
    rect metal2 [expr {-$half + 2.8}] [expr {$track - 0.2}] -7.0 [expr {$track + 0.2}]
}

# symmetric loads: dummy dp sp sn dn dn sn sp dp dummy, each load two units around the centre
prow $lx0 $yc 10
set loads {dummy dp sp sn dn dn sn sp dp dummy}
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$lx0 + $k * $ppitch}]
    switch [lindex $loads $k] {
        dummy { pdiode $x $yc; via1 $x $csbar }
        dp { pdiode $x $yc; via1 $x $outp }
        dn { pdiode $x $yc; via1 $x $outn }
        sp { pgate $x $yc $inp_top; via1 $x $outp }
        sn { pgate $x $yc $inp_top; via1 $x $outn }
    }
}
for {set j 0} {$j <= 10} {incr j} { via1 [expr {$lx0 - 0.74 + $j * $ppitch}] $csbar }

# n-well taps around the loads
set nring_left [expr {$lx0 - 1.27}]
set nring_right [expr {$lx0 + 14.59}]
tapring nsc nsd $nring_left [expr {$yc - 2.4}] $nring_right [expr {$yc + 2.4}]
foreach x [list $nring_left $nring_right] { mcon $x $csbar; via1 $x $csbar }
rect metal2 [expr {$lx0 - 1.5}] [expr {$csbar - 0.2}] [expr {$lx0 + 14.8}] [expr {$csbar + 0.2}]
rect metal2 [expr {$lx0 - 0.5}] [expr {$inp_top - 0.2}] [expr {$lx0 + 13.8}] [expr {$inp_top + 0.2}]

# output bars, then metal3 across the next stage's input tracks
rect metal2 [expr {$px0 + 0.76}] [expr {$outn - 0.2}] [expr {$xout + 0.2}] [expr {$outn + 0.2}]
rect metal2 [expr {$px0 + 1.72}] [expr {$outp - 0.2}] [expr {$xout + 0.2}] [expr {$outp + 0.2}]
foreach y [list $outn $outp] {
    via2 $xout $y
    rect metal3 [expr {$xout - 0.2}] [expr {$y - 0.22}] [expr {$half - 0.25}] [expr {$y + 0.22}]
}

# supply and bias rings, outside the deep n-well so that none runs over the ring's signals
ringside $ringvdd 0.6
ringside $ringvbp 0.6
ringside $ringvbn 0.6
ringside $ringvss 1.0
foreach {x y ring} [list 6.76 $csbar $ringvdd 8.24 $csbar $ringvdd [expr {$lx0 + 6.66}] $inp_top $ringvbp] {
    via2 $x $y
    rect metal3 [expr {$x - 0.22}] $y [expr {$x + 0.22}] $ring
    via23 $x $ring
}

# common source down to the tail
set cs_x -9.58
via2 $cs_x $csbar
rect metal3 [expr {$cs_x - 0.22}] $csbar [expr {$cs_x + 0.22}] [expr {$ty - 2.0}]
tailcell $tx $ty $rx $ry $cs_x

# LINKS
# via2 from one stage's outputs onto the next stage's input tracks; the wrap from stage 4 to
# stage 1 takes the crossed set, with every wire the same length as in the other runs

load vco_link
foreach {x y} [list $inp_top $outp $inp_bottom $outp $inn_top $outn $inn_bottom $outn] { via2 $x $y }
load vco_wrap
foreach {x y} [list $inn_top $outp $inn_bottom $outp $inp_top $outn $inp_bottom $outn] { via2 $x $y }

# BUFFER DUMMIES
# Two lvt gates on each output of stages 1 to 3, as the buffer puts on stage 4. Stage 4 takes
# metal3 of the same length to its OUTP and OUTN ports instead.

set xp 4.54
set xn 10.46
load vco_dummies
foreach {x y} [list $xp $outp $xn $outn] {
    via2 $x $y
    rect metal3 [expr {$x - 0.22}] $y [expr {$x + 0.22}] [expr {$dy - 1.1}]
    foreach side {-1.25 1.25} {
        set xd [expr {$x + $side}]
        place $dummy $xd $dy
        rect metal1 [expr {$xd - 0.3}] [expr {$dy + 1.16}] [expr {$xd + 0.3}] [expr {$dy + 1.5}]
        rect metal1 [expr {$xd - 0.4}] [expr {$ringvss - 0.13}] [expr {$xd + 0.4}] [expr {$ringvss + 0.13}]
        via123 $xd $ringvss
    }
    rect metal1 [expr {$x - 1.395}] [expr {$dy - 1.45}] [expr {$x + 1.395}] [expr {$dy - 1.16}]
    via1 $x [expr {$dy - 1.3}]
    via2 $x [expr {$dy - 1.3}]
}

# CORE

load vco_core

set deep [expr {$half + 1.0}]
area [expr {-$deep}] [expr {-$deep}] $deep $deep
sky130::deep_nwell_draw

foreach k {0 1 2 3} {
    place vco_stage 0 0 [expr {90 * $k}]
}
foreach k {0 1 2} {
    place vco_link 0 0 [expr {90 * $k}]
    place vco_dummies 0 0 [expr {90 * $k}]
}
place vco_wrap 0 0 270

# stage 4 outputs to the ports, turned into the core's frame (x, y) -> (-y, x)
foreach {x y name} [list $xp $outp OUTP $xn $outn OUTN] {
    via2 [expr {-$y}] $x
    rect metal3 [expr {-$y + 0.2}] [expr {$x - 0.22}] [expr {-($dy - 1.1)}] [expr {$x + 0.22}]
    area [expr {-($dy - 1.5)}] [expr {$x - 0.2}] [expr {-($dy - 1.1)}] [expr {$x + 0.2}]
    label $name c metal3
    port make
}

# REPLICA
# centre of the square: input device (two units, gate at VDD) between dummies in its own
# p-well, one load (diode d beside source s, d s s d) between dummies, tail outside

set rpx0 -8.5
set rlx0 -2.3
rect nwell -13.0 -13.0 13.0 13.0
rect pwell [expr {$rpx0 - 1.3}] -2.65 [expr {$rpx0 + 4.19}] 2.65

nrow $rpx0 0 4
set rcs -0.9
set rgate_top 2.95
set rgate_bottom -2.95
foreach k {0 3} { ndummy [expr {$rpx0 + $k * $npitch}] 0 $rcs }
foreach k {1 2} {
    set x [expr {$rpx0 + $k * $npitch}]
    ngate $x 0 $rgate_top $rgate_bottom
    via1 $x 0
}
foreach j {1 2 3} { via1 [expr {$rpx0 - 0.48 + $j * $npitch}] $rcs }
set rring_left [expr {$rpx0 - 1.01}]
set rring_right [expr {$rpx0 + 3.89}]
tapring psc psd $rring_left -2.35 $rring_right 2.35
foreach x [list $rring_left $rring_right] { mcon $x $rcs; via1 $x $rcs }
rect metal2 -15.2 [expr {$rcs - 0.2}] [expr {$rpx0 + 4.0}] [expr {$rcs + 0.2}]
foreach track [list $rgate_top $rgate_bottom] {
    rect metal2 [expr {$rpx0 + 0.5}] [expr {$track - 0.2}] [expr {$rpx0 + 2.4}] [expr {$track + 0.2}]
}

# input gate to VDD through metal3 between its tracks and metal4 up to the VDD ring
set rgate_x -7.06
via2 $rgate_x $rgate_bottom
rect metal3 [expr {$rgate_x - 0.22}] $rgate_bottom [expr {$rgate_x + 0.22}] $rgate_top
via23 $rgate_x $rgate_top
vddriser $rgate_x $rgate_top

prow $rlx0 0 6
set rloads {dummy d s s d dummy}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {$rlx0 + $k * $ppitch}]
    switch [lindex $rloads $k] {
        dummy { pdiode $x 0; via1 $x $rcs }
        d { pdiode $x 0; via1 $x 0 }
        s { pgate $x 0 $rgate_top; via1 $x 0 }
    }
}
for {set j 0} {$j <= 6} {incr j} { via1 [expr {$rlx0 - 0.74 + $j * $ppitch}] $rcs }
set rnring_left [expr {$rlx0 - 1.27}]
set rnring_right [expr {$rlx0 + 8.67}]
tapring nsc nsd $rnring_left -2.4 $rnring_right 2.4
foreach x [list $rnring_left $rnring_right] { mcon $x $rcs; via1 $x $rcs }
rect metal2 [expr {$rlx0 - 1.5}] [expr {$rcs - 0.2}] [expr {$rlx0 + 8.9}] [expr {$rcs + 0.2}]
rect metal2 [expr {$rpx0 + 0.76}] -0.2 [expr {$rlx0 + 7.6}] 0.2
rect metal2 -1.6 [expr {$rgate_top - 0.2}] [expr {$rlx0 + 4.74}] [expr {$rgate_top + 0.2}]

# load sources up to the VDD ring, VBP down from its ring
set rvdd_x 2.14
via23 $rvdd_x $rcs
vddriser $rvdd_x $rcs
set rvbp_x -1.38
via2 $rvbp_x $rgate_top
rect metal3 [expr {$rvbp_x - 0.22}] $rgate_top [expr {$rvbp_x + 0.22}] $ringvbp
area [expr {$rvbp_x - 0.25}] [expr {$ringvbp - 0.25}] [expr {$rvbp_x + 0.25}] [expr {$ringvbp + 0.25}]
paint metal3
via3 $rvbp_x $ringvbp

area [expr {$rlx0 + 6.6}] -0.2 [expr {$rlx0 + 7.6}] 0.2
label REP c metal2
port make

# replica tail, west of stage 1's tail; its common source climbs on metal3 at x = -15
set rcs_x -15.0
via2 $rcs_x $rcs
rect metal3 [expr {$rcs_x - 0.22}] $rcs [expr {$rcs_x + 0.22}] [expr {$ty - 2.0}]
tailcell -21.3 $ty -29.37 $ry $rcs_x

# POWER-DOWN KICK
# drain to s1n (stage 1 OUTN bar), source to the VSS ring, gate is EN

set ky -8.0
place $kick 0 $ky
via1 7.65 $ky
rect metal2 0.1 [expr {$ky - 0.2}] 7.65 [expr {$ky + 0.2}]
via2 0.1 $ky
rect metal3 -0.12 $ky 0.32 $outn
via2 0.1 $outn
via1 -7.65 $ky
rect metal2 -12.0 [expr {$ky - 0.2}] -7.65 [expr {$ky + 0.2}]
via2 -12.0 $ky
rect metal3 -12.22 $ky -11.78 $ringvss
area -12.25 [expr {$ringvss - 0.25}] -11.75 [expr {$ringvss + 0.25}]
paint metal3
via3 -12.0 $ringvss
rect metal1 -2.0 [expr {$ky + 0.415}] 2.0 [expr {$ky + 0.645}]
label EN c metal1
port make

# SUPPLY AND BIAS PORTS
# metal4 painted here over the rings, because a label on a subcell's metal is not a port

foreach {name radius width} [list VDD $ringvdd 0.6 VBP $ringvbp 0.6 VBN $ringvbn 0.6 VSS $ringvss 1.0] {
    set halfwidth [expr {$width / 2.0}]
    area -0.5 [expr {$radius - $halfwidth}] 0.5 [expr {$radius + $halfwidth}]
    paint metal4
    label $name c metal4
    port make
}

# CHECK AND WRITE

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "vco_core: $errors DRC errors"
if {$errors != 0} {
    foreach {why boxes} [drc listall why] {
        puts "  $why: [llength $boxes]"
        foreach b [lrange $boxes 0 5] { puts "    [lmap v $b {expr {$v * 0.005}}]" }
    }
}
writeall force
gds write vco_core
if {$errors != 0} { exit 1 }
quit -noprompt
