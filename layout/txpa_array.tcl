# txpa_array bank layout

# Driver devices: kind, total W, L, fingers, as in the driver schematic
set size(MPp1)  {pfet_01v8  2.75  0.15  1}
set size(MNp1)  {nfet_01v8  1.08  0.15  1}
set size(MPp2)  {pfet_01v8  9.35  0.16  2}
set size(MNp2)  {nfet_01v8  3.4   0.15  1}
set size(MPp3)  {pfet_01v8  40    0.15  8}
set size(MNp3)  {nfet_01v8  16    0.15  4}
set size(MPn1)  {pfet_01v8  2.3   0.15  1}
set size(MNn1)  {nfet_01v8  0.92  0.15  1}
set size(MPn2)  {pfet_01v8  13.8  0.16  4}
set size(MNn2)  {nfet_01v8  4.5   0.15  1}
set size(MPout) {pfet_01v8  308   0.15  56}
set size(MNout) {nfet_01v8  77    0.15  14}
set size(MNbl)  {nfet_01v8  2     1     1}

# MOS capacitors: L, finger width beside the final stage
# The area under the MIM units is left without MOS capacitors, because the
# bottom plate over them loaded each driver output by about 50 fF.
set decap_l 2
set decap_side_w 5.5

# MIM half side
set mim_side 17.91

# Supply bus width, met3 and met4 alike
set bus_width 4.0

set gds_out build/layout/txpa_array.gds

# Paint in um on the 5 nm grid
proc snap5 {v} {return [format %.3f [expr {round($v * 200.0) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    paint $layer
}

proc pad {layer xc yc w h} {
    rect $layer [expr {$xc - $w / 2.0}] [expr {$yc - $h / 2.0}] [expr {$xc + $w / 2.0}] [expr {$yc + $h / 2.0}]
}

# Name each generated instance
set count 0
proc newname {prefix} {
    incr ::count
    return $prefix$::count
}

# Estimate the generator's finger pitch and device width with ring and well
proc pitch {l} {return [expr {max($l + 0.29, 0.48)}]}

proc devwidth {name} {
    lassign $::size($name) kind w l nf
    return [expr {$nf * [pitch $l] + 1.67}]
}

proc finger {name} {
    lassign $::size($name) kind w l nf
    return [expr {double($w) / $nf}]
}

# Place a device with its guard ring, gate bars and source/drain vias
# Stripes alternate source (even) and drain (odd). The gate leaves on the
# left through a met2 line at gx, and the ring is tapped on its right side,
# so met1 crosses only the ring's left side, which has no met1.
proc mos {kind w l nf xl cy} {
    set wf [snap5 [expr {double($w) / $nf}]]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind [newname M] w $wf l $l nf $nf \
        guard 1 viagr 100 viagl 0 viagt 0 viagb 0 full_metal 1
    lassign [box values] x1 y1 x2 y2
    set bw [expr {($x2 - $x1) * 0.005}]
    set bh [expr {($y2 - $y1) * 0.005}]
    move to [snap5 $xl]um [snap5 [expr {$cy - $bh / 2}]]um
    select clear
    set cx [expr {$xl + $bw / 2}]

    set p [expr {($bw - 1.67) / $nf}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$cx + ($k - $nf / 2.0) * $p}]
        lappend stripes $xs
        rect metal1 [expr {$xs - 0.13}] [expr {$cy - $wf / 2}] [expr {$xs + 0.13}] [expr {$cy + $wf / 2}]
        rect via1 [expr {$xs - 0.13}] [expr {$cy - $wf / 2 + 0.05}] [expr {$xs + 0.13}] [expr {$cy + $wf / 2 - 0.05}]
    }

    # Join the gate contacts above and below the channel
    set gx [expr {$xl - 0.35}]
    set xr [expr {[lindex $stripes end] - $p / 2 + 0.2}]
    set ytop [expr {$cy + $wf / 2 + 0.295}]
    set ybot [expr {$cy - $wf / 2 - 0.295}]
    foreach yb [list $ytop $ybot] {
        rect metal1 [expr {$gx - 0.19}] [expr {$yb - 0.135}] $xr [expr {$yb + 0.135}]
        pad via1 $gx $yb 0.26 0.26
    }
    rect metal2 [expr {$gx - 0.15}] [expr {$ybot - 0.23}] [expr {$gx + 0.15}] [expr {$ytop + 0.23}]

    return [dict create cx $cx cy $cy wf $wf bw $bw bh $bh stripes $stripes gx $gx \
        ytop $ytop ybot $ybot ringx [expr {$xl + $bw - 0.265}] ringy [expr {$bh / 2 - 0.18}]]
}

proc place {name xl cy} {
    lassign $::size($name) kind w l nf
    return [mos $kind $w $l $nf $xl $cy]
}

# Run source, drain or every stripe on met2 to ydest
proc stripes {dev which ydest} {
    set cy [dict get $dev cy]
    set half [expr {[dict get $dev wf] / 2}]
    set k 0
    foreach xs [dict get $dev stripes] {
        set odd [expr {$k % 2}]
        incr k
        if {($which eq "source" && $odd) || ($which eq "drain" && !$odd)} continue
        set yfar [expr {$ydest > $cy ? $cy - $half : $cy + $half}]
        rect metal2 [expr {$xs - 0.13}] [expr {min($yfar, $ydest)}] [expr {$xs + 0.13}] [expr {max($yfar, $ydest)}]
    }
}

# Tap the guard ring on the side facing ydest and run met2 there
proc ringtap {dev ydest} {
    set cy [dict get $dev cy]
    set x [dict get $dev ringx]
    set ry [dict get $dev ringy]
    if {$ydest > $cy} {
        set yv [expr {$cy + $ry - 0.75}]
    } else {
        set yv [expr {$cy - $ry + 0.75}]
    }
    pad metal1 $x $yv 0.32 0.6
    pad via1 $x $yv 0.26 0.26
    rect metal2 [expr {$x - 0.15}] [expr {min($yv, $ydest) - 0.2}] [expr {$x + 0.15}] [expr {max($yv, $ydest) + 0.2}]
}

# Extend the gate line to ydest
proc gateto {dev ydest} {
    set gx [dict get $dev gx]
    set y1 [expr {min($ydest - 0.6, [dict get $dev ybot])}]
    set y2 [expr {max($ydest + 0.6, [dict get $dev ytop])}]
    rect metal2 [expr {$gx - 0.15}] $y1 [expr {$gx + 0.15}] $y2
}

# Draw a met2 bar, dropped to met3 with via2 when asked
proc bar {x1 x2 yc h {via 0}} {
    rect metal2 $x1 [expr {$yc - $h / 2.0}] $x2 [expr {$yc + $h / 2.0}]
    if {$via} {
        rect via2 [expr {$x1 + 0.1}] [expr {$yc - $h / 2.0 + 0.1}] [expr {$x2 - 0.1}] [expr {$yc + $h / 2.0 - 0.1}]
    }
}

# Find the outer source or drain stripes
proc xfirst {dev which} {
    set s [dict get $dev stripes]
    return [expr {$which eq "source" ? [lindex $s 0] : [lindex $s 1]}]
}
proc xlast {dev which} {
    set s [dict get $dev stripes]
    set n [expr {[llength $s] - 1}]
    if {($which eq "source") == ($n % 2 == 0)} {return [lindex $s end]}
    return [lindex $s end-1]
}

# Place a MOS capacitor: gate line to ygate, every stripe and the ring to ybar
proc moscap {w nf xl cy ygate ybar} {
    set dev [mos nfet_01v8 [expr {$w * $nf}] $::decap_l $nf $xl $cy]
    puts "txpa_array: MOS capacitor W=[expr {$w * $nf}] L=$::decap_l nf=$nf"
    gateto $dev $ygate
    stripes $dev all $ybar
    ringtap $dev $ybar
    bar [expr {[xfirst $dev source] - 0.13}] [expr {[dict get $dev ringx] + 0.15}] $ybar 0.6
    return $dev
}

# Fit capacitor fingers into a width
proc capfingers {width} {
    return [expr {int(($width - 1.67) / [pitch $::decap_l])}]
}

# Label a port on metal
# A port drawn in several pieces keeps one index, taken from the schematic's order.
set order {vdd vss pg0 ng0 pg1 ng1 pg2 ng2 pg3 ng3 drv0 drv1 drv2 drv3 txo bleed}
proc label_on {name layer x1 y1 x2 y2} {
    box values [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    label $name c $layer
    port make [expr {[lsearch $::order $name] + 1}]
}

# Start the cell
cellname rename (UNNAMED) txpa_array
load txpa_array
puts "txpa_array: drawing"

# Size the rows from the widest finger of each
set hp 0
set hn 0
foreach name {MPp1 MPp2 MPp3 MPn1 MPn2} {set hp [expr {max($hp, [finger $name])}]}
foreach name {MNp1 MNp2 MNp3 MNn1 MNn2} {set hn [expr {max($hn, [finger $name])}]}
set hf [expr {max([finger MPout], [finger MNout])}]
set hp [expr {$hp + 2.19}]
set hn [expr {$hn + 2.1}]
set hf [expr {$hf + 2.19}]

# Plan the rows, bottom up
# The bleed rail runs on met1 under the vss bus along the lower edge.
set y_rail1 0.08
set y_rail [expr {$y_rail1 + 0.2}]
set y_vss [expr {0.5 + $bus_width / 2}]
set y_nrow [expr {$bus_width + 1.5 + $hn / 2}]
set y_mid [expr {$y_nrow + $hn / 2 + 1.0}]
set y_prow [expr {$y_mid + 1.0 + $hp / 2}]
set y_vdd [expr {$y_prow + $hp / 2 + 1.0 + $bus_width / 2}]
set y_vss2 [expr {$y_vdd + $bus_width + 1.0}]
set y_final [expr {$y_vss2 + $bus_width / 2 + 1.0 + $hf / 2}]
set y_out [expr {$y_final + $hf / 2 + 1.0}]
set mim_w [expr {$mim_side + 1.86}]
set mim_h [expr {$mim_side + 0.4}]
set y_mimlow [expr {$y_out + 1.0}]
set y_mimtop [expr {$y_mimlow + $mim_h}]
set y_txo [expr {$y_mimtop + 3.0}]

# Plan a unit from its left edge
set stage_gap 1.4
set x_p1 4.6
set x_p2 [expr {$x_p1 + max([devwidth MPp1], [devwidth MNp1]) + $stage_gap}]
set x_p3 [expr {$x_p2 + max([devwidth MPp2], [devwidth MNp2]) + $stage_gap}]
set x_pout [expr {$x_p3 + max([devwidth MPp3], [devwidth MNp3]) + $stage_gap}]
set x_nout [expr {$x_pout + [devwidth MPout] + $stage_gap}]
set x_n2 [expr {$x_nout - $stage_gap - max([devwidth MPn2], [devwidth MNn2])}]
set x_n1 [expr {$x_n2 - $stage_gap - max([devwidth MPn1], [devwidth MNn1])}]
set x_bleed [expr {$x_nout + [devwidth MNout] + $stage_gap}]
set x_right [expr {$x_bleed + [devwidth MNbl] + 0.8}]
set column [expr {$x_right + 1.0 + 0.8}]
set end_left 3.0
set width [expr {$end_left + 4 * $column + 5.4}]

# Place an inverter stage: PMOS over NMOS, sources to the buses, drains to y_mid
proc stage {p n x} {
    global y_prow y_nrow y_mid y_vdd y_vss
    set dp [place $p $x $y_prow]
    set dn [place $n $x $y_nrow]
    foreach {dev ybus} [list $dp $y_vdd $dn $y_vss] {
        stripes $dev source $ybus
        stripes $dev drain $y_mid
        ringtap $dev $ybus
        bar [expr {[xfirst $dev source] - 0.13}] [expr {[dict get $dev ringx] + 0.15}] $ybus 0.6 1
    }
    rect metal2 [expr {[dict get $dp gx] - 0.15}] [dict get $dn ybot] [expr {[dict get $dp gx] + 0.15}] [dict get $dp ytop]
    return [list $dp $dn]
}

# Run a stage output to the next gate line
proc drainbar {stage xend} {
    global y_mid
    lassign $stage dp dn
    set x1 [expr {min([xfirst $dp drain], [xfirst $dn drain]) - 0.13}]
    bar $x1 [expr {$xend + 0.15}] $y_mid 0.6
}

# Draw the supply buses along the bank, met4 stitched over met3
foreach y [list $y_vss $y_vdd $y_vss2] {
    set y1 [expr {$y - $bus_width / 2}]
    set y2 [expr {$y + $bus_width / 2}]
    rect metal3 0 $y1 $width $y2
    rect metal4 0 $y1 $width $y2
    rect via3 0.3 [expr {$y1 + 0.1}] [expr {$width - 0.3}] [expr {$y1 + 0.5}]
    rect via3 0.3 [expr {$y2 - 0.5}] [expr {$width - 0.3}] [expr {$y2 - 0.1}]
}

# Join the two vss buses on met2 and met5, and bring vss up from the lower
# edge on the met5 strap
proc links {x0} {
    global y_vss y_vss2 bus_width
    set h [expr {$bus_width - 1.6}]
    rect metal2 [expr {$x0 + 1.9}] [expr {$y_vss - $bus_width / 2 + 0.2}] [expr {$x0 + 3.9}] [expr {$y_vss2 + $bus_width / 2 - 0.2}]
    pad via2 [expr {$x0 + 2.9}] $y_vss 1.6 $h
    pad via2 [expr {$x0 + 2.9}] $y_vss2 1.6 $h
    rect metal5 [expr {$x0 + 0.9}] 0 [expr {$x0 + 4.9}] [expr {$y_vss2 + $bus_width / 2}]
    pad via4 [expr {$x0 + 2.9}] $y_vss 3.6 2.6
    pad via4 [expr {$x0 + 2.9}] $y_vss2 3.6 2.6
    label_on vss metal5 [expr {$x0 + 0.9}] 0 [expr {$x0 + 4.9}] 1.0
}

# Draw four identical units
for {set unit 0} {$unit < 4} {incr unit} {
    set x0 [expr {$end_left + $unit * $column}]
    puts "txpa_array: unit $unit at x = [format %.2f $x0] um"
    links $x0

    # Place the pre-driver chains
    set sp1 [stage MPp1 MNp1 [expr {$x0 + $x_p1}]]
    set sp2 [stage MPp2 MNp2 [expr {$x0 + $x_p2}]]
    set sp3 [stage MPp3 MNp3 [expr {$x0 + $x_p3}]]
    set sn1 [stage MPn1 MNn1 [expr {$x0 + $x_n1}]]
    set sn2 [stage MPn2 MNn2 [expr {$x0 + $x_n2}]]

    # Place the final stage
    set dpo [place MPout [expr {$x0 + $x_pout}] $y_final]
    set dno [place MNout [expr {$x0 + $x_nout}] $y_final]
    stripes $dpo source $y_vdd
    ringtap $dpo $y_vdd
    bar [expr {[xfirst $dpo source] - 0.13}] [expr {[dict get $dpo ringx] + 0.15}] $y_vdd 0.6 1
    stripes $dno source $y_vss2
    ringtap $dno $y_vss2
    bar [expr {[xfirst $dno source] - 0.13}] [expr {[dict get $dno ringx] + 0.15}] $y_vss2 0.6 1
    stripes $dpo drain $y_out
    stripes $dno drain $y_out

    # Place the bleed device beside the final NMOS, its gate down to the bleed rail
    set dbl [place MNbl [expr {$x0 + $x_bleed}] $y_final]
    stripes $dbl source $y_vss2
    ringtap $dbl $y_vss2
    bar [expr {[xfirst $dbl source] - 0.13}] [expr {[dict get $dbl ringx] + 0.15}] $y_vss2 0.6 1
    stripes $dbl drain $y_out
    set gbl [dict get $dbl gx]
    rect metal2 [expr {$gbl - 0.15}] $y_rail1 [expr {$gbl + 0.15}] [dict get $dbl ytop]
    pad via1 $gbl $y_rail 0.26 0.26
    gateto $dpo $y_mid
    gateto $dno $y_mid

    # Wire the chains and bring the inputs to the lower edge
    drainbar $sp1 [dict get [lindex $sp2 0] gx]
    drainbar $sp2 [dict get [lindex $sp3 0] gx]
    drainbar $sp3 [dict get $dpo gx]
    drainbar $sn1 [dict get [lindex $sn2 0] gx]
    drainbar $sn2 [dict get $dno gx]
    set gpg [dict get [lindex $sp1 0] gx]
    set gng [dict get [lindex $sn1 0] gx]
    rect metal2 [expr {$gpg - 0.15}] 0 [expr {$gpg + 0.15}] $y_nrow
    rect metal2 [expr {$gng - 0.15}] 0 [expr {$gng + 0.15}] $y_nrow
    label_on pg$unit metal2 [expr {$gpg - 0.15}] 0 [expr {$gpg + 0.15}] 0.5
    label_on ng$unit metal2 [expr {$gng - 0.15}] 0 [expr {$gng + 0.15}] 0.5

    # Join the drains and the bottom plates
    set xo1 [expr {[xfirst $dpo drain] - 0.13}]
    set xo2 [expr {[xlast $dbl drain] + 0.13}]
    bar $xo1 $xo2 $y_out 0.8 1
    label_on drv$unit metal2 $xo1 [expr {$y_out - 0.4}] [expr {$xo1 + 1.0}] [expr {$y_out + 0.4}]
    set xm [expr {$x0 + ($column - 2 * $mim_w - 1.5) / 2}]
    rect metal3 [expr {min($xm, $xo1)}] [expr {$y_out - 0.4}] [expr {max($xm + 2 * $mim_w + 1.5, $xo2)}] [expr {$y_mimlow + 0.6}]
    for {set half 0} {$half < 2} {incr half} {
        set xl [expr {$xm + $half * ($mim_w + 1.5)}]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 [newname C] w $mim_side l $mim_side
        move to [snap5 $xl]um [snap5 $y_mimlow]um
        select clear
        rect metal4 [expr {$xl + 1.0}] [expr {$y_mimlow + $mim_side - 1.0}] [expr {$xl + $mim_side - 0.6}] [expr {$y_txo - 1.0}]
    }

    # Fill beside the final PMOS and between the chains with MOS capacitors
    set xs [expr {$x0 + $x_p1}]
    set nf [capfingers [expr {$x_pout - $x_p1 - 1.0}]]
    set dc [moscap $decap_side_w $nf $xs $y_final $y_vdd $y_vss2]
    pad via2 [dict get $dc gx] $y_vdd 0.3 0.6
    rect via2 [expr {[xfirst $dc source] - 0.03}] [expr {$y_vss2 - 0.2}] [expr {[dict get $dc ringx] + 0.05}] [expr {$y_vss2 + 0.2}]

    set xs [expr {$x0 + $x_pout + 0.56}]
    set nf [capfingers [expr {$x_n1 - $x_pout - 1.96}]]
    set top [expr {$y_prow + $hp / 2}]
    set bottom [expr {$y_nrow - $hn / 2}]
    set wgap [expr {floor(($top - $bottom - 2.2) * 10) / 10.0}]
    set dc [moscap $wgap $nf $xs [expr {($top + $bottom) / 2}] $y_vdd $y_vss]
    pad via2 [dict get $dc gx] $y_vdd 0.3 0.6
    rect via2 [expr {[xfirst $dc source] - 0.03}] [expr {$y_vss - 0.2}] [expr {[dict get $dc ringx] + 0.05}] [expr {$y_vss + 0.2}]

    # Feed vdd from the lower edge on a met5 strap over the unit's vdd bus
    set xv [expr {$x0 + $column / 2}]
    set y_strap [expr {$y_vdd + $bus_width / 2 - 0.6}]
    rect metal5 [expr {$x0 + 6.5}] [expr {$y_vdd - $bus_width / 2}] [expr {$x0 + $column - 1.0}] $y_strap
    rect via4 [expr {$x0 + 6.9}] [expr {$y_vdd - $bus_width / 2 + 0.4}] [expr {$x0 + $column - 1.4}] [expr {$y_strap - 0.4}]
    rect metal5 [expr {$xv - 2.0}] 0 [expr {$xv + 2.0}] $y_strap
    label_on vdd metal5 [expr {$xv - 2.0}] 0 [expr {$xv + 2.0}] 1.0
}

# Give unit 3 the right neighbour of the others, which also joins the vss buses
links [expr {$end_left + 4 * $column}]

# Strap the upper vss bus on met5 along the bank
set x1 [expr {$end_left + 0.9}]
set x2 [expr {$end_left + 4 * $column + 4.9}]
rect metal5 $x1 [expr {$y_vss2 - $bus_width / 2}] $x2 [expr {$y_vss2 + $bus_width / 2}]
rect via4 [expr {$x1 + 0.4}] [expr {$y_vss2 - $bus_width / 2 + 0.4}] [expr {$x2 - 0.4}] [expr {$y_vss2 + $bus_width / 2 - 0.4}]

# Join the bleed gates on their rail and label it at the left end
rect metal1 0 $y_rail1 $width [expr {$y_rail1 + 0.4}]
label_on bleed metal1 0 $y_rail1 1 [expr {$y_rail1 + 0.4}]

# Join the top plates
rect metal4 0 [expr {$y_txo - 1.5}] $width [expr {$y_txo + 1.5}]

# Label the top plates
label_on txo metal4 0 [expr {$y_txo - 1.5}] 3 [expr {$y_txo + 1.5}]

# Write the GDS
select top cell
puts "txpa_array: [format %.2f [expr {$width}]] um by [format %.2f [expr {$y_txo + 1.5}]] um"
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "txpa_array: wrote $gds_out"
quit -noprompt
