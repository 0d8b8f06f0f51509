# Weapex amplifier core (lna), drawn from the kit's device generators

drc off
snap internal
load lna
select top cell

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# vias, each with its own metal pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via4 {x y} {
    rect m4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Pins of the current row, as {net x y}, go up (or down) into the channel
# beside the row on m2 and land on that net's m3 track.
set pins {}
set tracks {}
set row_top 0
set whole {0.0 178.76}

proc pin {net x y} {
    global pins
    lappend pins [list $net $x $y]
}

proc reach {x1 x2} {
    global whole
    lassign $whole low high
    set whole [list [expr {min($low, $x1)}] [expr {max($high, $x2)}]]
}

# MOS device centred at (cx, cy), the gate bar on its top contacts, the
# gate pin left of it and the guard-ring pin right of it
proc mos {kind name w l nf cx cy gate stripes body} {
    global row_top
    set pitch [expr {$l + 0.29}]
    set hx [expr {$nf * $pitch / 2.0 + 0.57}]
    if {$kind eq "pfet"} {
        set hy [expr {$w / 2.0 + 0.83}]
        set gate_y [expr {$cy + $w / 2.0 + 0.32}]
    } else {
        set hy [expr {$w / 2.0 + 0.785}]
        set gate_y [expr {$cy + $w / 2.0 + 0.275}]
    }
    box [um [expr {$cx - $hx}]] [um [expr {$cy - $hy}]] [um [expr {$cx - $hx}]] [um [expr {$cy - $hy}]]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf viagt 100

    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        set y [expr {$cy + $w / 2.0 - 0.16}]
        via1 $x $y
        pin [lindex $stripes $k] $x $y
    }

    # The kit draws each bottom gate pad of a minimum-length finger under
    # the m1 area rule, so those pads are grown away from the diffusion.
    if {$l < 0.3} {
        set pad_y [expr {$gate_y - $cy}]
        for {set k 0} {$k < $nf} {incr k} {
            set xc [expr {$x0 + ($k + 0.5) * $pitch}]
            rect m1 [expr {$xc - 0.145}] [expr {$cy - $pad_y - 0.3}] [expr {$xc + 0.145}] [expr {$cy - $pad_y + 0.1}]
        }
    }

    set gx [expr {$cx - $hx - 0.6}]
    rect m1 [expr {$gx - 0.13}] [expr {$gate_y - 0.115}] [expr {$x0 + $nf * $pitch - 0.2}] [expr {$gate_y + 0.115}]
    via1 $gx $gate_y
    pin $gate $gx $gate_y

    set bx [expr {$cx + $hx + 0.6}]
    set by [expr {$cy + $hy}]
    rect m1 [expr {$cx + $hx - 0.2}] [expr {$by - 0.115}] [expr {$bx + 0.13}] [expr {$by + 0.115}]
    via1 $bx $by
    pin $body $bx $by

    set top [expr {$cy + $hy + 0.3}]
    if {$top > $row_top} { set row_top $top }
    reach [expr {$gx - 0.5}] [expr {$bx + 0.5}]
}

# Row of devices {kind name w l nf gate stripes body} from x, or centred on
# the array's axis when x is "centre"; returns the right end
proc mos_row {x cy devices} {
    global axis
    set width 0.0
    foreach device $devices {
        lassign $device kind name w l nf
        set width [expr {$width + $nf * ($l + 0.29) + 1.14 + 2.6}]
    }
    if {$x eq "centre"} { set x [expr {$axis - $width / 2.0}] }
    foreach device $devices {
        lassign $device kind name w l nf gate stripes body
        set hx [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
        mos $kind $name $w $l $nf [expr {$x + $hx + 1.3}] $cy $gate $stripes $body
        set x [expr {$x + 2 * $hx + 2.6}]
    }
    return $x
}

# Channel above (dir 1) or below (dir -1) the row: one m3 track per slot,
# the row's pins joined to them on m2. A slot {left right} holds two nets
# that leave to opposite sides. VSS tracks run between the two spine
# groups, so they shield both inputs alike.
proc channel {base dir order} {
    global pins tracks
    set span {}
    foreach p $pins {
        lassign $p net x y
        set k -1
        foreach slot $order {
            incr k
            if {$net in $slot} { break }
        }
        if {$net ni $slot} { error "net $net has no track" }
        set ty [expr {$base + $dir * (0.5 + $k * 0.8)}]
        if {$dir > 0} {
            rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
        } else {
            rect m2 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] $y
        }
        via2 $x $ty
        dict lappend span $k,$net $x
    }
    set k -1
    foreach slot $order {
        incr k
        set ty [expr {$base + $dir * (0.5 + $k * 0.8)}]
        foreach net $slot {
            set xs [expr {[dict exists $span $k,$net] ? [dict get $span $k,$net] : {}}]
            lappend tracks [list $net $ty $xs]
        }
    }
    set pins {}
    return [expr {$base + $dir * (0.5 + [llength $order] * 0.8)}]
}

# The array is 18 units of 10 um, so the rows are centred on its axis.
set axis 89.38

# resistors: sink degeneration and the reference string, each 100 um,
# turned to lie in a stack of nine under the OTA
set res_y 0.0
set res_pitch 3.0
set res_names {XRSINKM XRREF0 XRREF1 XRREF2 XRREF3 XRREF4 XRREF5 XRREF6 XRSINKP}
for {set i 0} {$i < 9} {incr i} {
    set cy [expr {$res_y + $i * $res_pitch}]
    box [um [expr {$axis - 52.645}]] [um [expr {$cy - 0.74}]] [um [expr {$axis - 52.645}]] [um [expr {$cy - 0.74}]]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 [lindex $res_names $i] w 0.35 l 100
    select cell [lindex $res_names $i]
    rotate 90
}
reach [expr {$axis - 53.5}] [expr {$axis + 53.5}]

# The string folds through its end pads: the left ends of 0-1, 2-3, 4-5
# and the right ends of 1-2, 3-4, 5-6 are joined on m1.
for {set i 1} {$i < 7} {incr i} {
    set x [expr {$axis + ($i % 2 ? -50.5 : 50.5)}]
    set ya [expr {$res_y + $i * $res_pitch}]
    rect m1 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] [expr {$ya + $res_pitch}]
}
foreach {row net x} {0 sinkm 51.8 1 ref0 51.0 8 sinkp 50.2 0 VSS -51.8 7 VSS -51.0 8 VSS -50.2} {
    set y [expr {$res_y + $row * $res_pitch}]
    via1 [expr {$axis + $x}] $y
    pin $net [expr {$axis + $x}] $y
}

# A row of devices centred on the axis, gap above y, with its channel above it; returns the
# channel's top.
proc centre_row {y gap devices order} {
    global row_top
    set row_top 0
    mos_row centre [expr {$y + $gap}] $devices
    return [channel $row_top 1 $order]
}

# ARST inverters, beside the string where their lines stay off the inputs
set row_top 0
mos_row [expr {$axis + 53.5}] [expr {$res_y + 8 * $res_pitch}] {
    {nfet XINV1N 0.42 0.15 1 ARST {arstb VSS} VSS}
    {nfet XINV2N 0.42 0.15 1 arstb {rst VSS} VSS}
}
set y [channel [expr {$res_y + 8 * $res_pitch + 1.6}] 1 {VSS sinkm ref0 sinkp ARST arstb rst}]

# folding sinks, cascodes and the reset transmission gates
set y [centre_row $y 6.0 {
    {nfet XRSTM 0.42 0.5 1 rst {inm AOUT} VSS}
    {pfet XRSTMP 0.42 0.5 1 arstb {inm AOUT} VDD}
    {nfet XCASNM 4 1 1 VCN {AOUT foldm} VSS}
    {nfet XSINKM 6 12 7 sinkgate {sinkm foldm sinkm foldm sinkm foldm sinkm foldm} VSS}
    {nfet XREFN 6 12 1 sinkgate {sinkgate ref0} VSS}
    {nfet XSINKP 6 12 7 sinkgate {foldp sinkp foldp sinkp foldp sinkp foldp sinkp} VSS}
    {nfet XCASNP 4 1 1 VCN {foldp mirror} VSS}
    {pfet XRSTPP 0.42 0.5 1 arstb {inp VCM} VDD}
    {nfet XRSTP 0.42 0.5 1 rst {inp VCM} VSS}
} {VSS {inm inp} VSS AOUT VCM rst VCN foldm foldp sinkm sinkp ref0 sinkgate mirror arstb VDD}]

# tail in the middle, top mirror and cascodes, then the reference source
# and the ARST inverters
set row_top 0
set cy [expr {$y + 6.0}]
set x [mos_row centre $cy {
    {pfet XCASPM 4 1 1 VCP {AOUT topm} VDD}
    {pfet XTOPM 8 16 1 mirror {topm VDD} VDD}
    {pfet XTAIL 2 2 10 VBP {VDD tail VDD tail VDD tail VDD tail VDD tail VDD} VDD}
    {pfet XTOPP 8 16 1 mirror {VDD topp} VDD}
    {pfet XCASPP 4 1 1 VCP {topp mirror} VDD}
}]
mos_row $x $cy {
    {pfet XREFP 2 2 1 VBP {sinkgate VDD} VDD}
    {pfet XINV1P 0.84 0.15 1 ARST {arstb VDD} VDD}
    {pfet XINV2P 0.84 0.15 1 arstb {rst VDD} VDD}
}
set y [channel $row_top 1 {VDD AOUT VCP topm mirror tail VBP sinkgate topp ARST arstb rst VBN}]

# input pair, ABBA over BAAB in 2-finger segments, a dummy at each end
set quad {{D A B B A D} {D B A A B D}}
foreach pattern $quad {
    set row_top 0
    set cy [expr {$y + 27.0}]
    set devices {}
    set count 0
    foreach seat $pattern {
        incr count
        switch $seat {
            A { lappend devices [list pfet XINM_$count 50 1 2 inm {tail foldm tail} tail] }
            B { lappend devices [list pfet XINP_$count 50 1 2 inp {tail foldp tail} tail] }
            D { lappend devices [list pfet XDUM_$count 50 1 2 tail {tail tail tail} tail] }
        }
    }
    mos_row centre $cy $devices
    set y [channel $row_top 1 {foldm VSS inm VSS inp VSS foldp tail}]
}

# followers that drive the deep n-wells
set y [centre_row $y 3.0 {
    {pfet XBTM 1 20 1 VBP {VDD btm} VDD}
    {pfet XBAM 2 2 1 prm {bdm btm} btm}
    {pfet XBBM 2 2 1 WM {btm WM} btm}
    {nfet XBDM 1 4 1 bdm {bdm VSS} VSS}
    {nfet XBOM 1 4 1 bdm {VSS WM} VSS}
    {nfet XBOP 1 4 1 bdp {WP VSS} VSS}
    {nfet XBDP 1 4 1 bdp {VSS bdp} VSS}
    {pfet XBBP 2 2 1 WP {WP btp} btp}
    {pfet XBAP 2 2 1 prp {btp bdp} btp}
    {pfet XBTP 1 20 1 VBP {btp VDD} VDD}
} {VSS VBP btm btp bdm bdp prm prp WM WP VDD}]

# middle-node sinks with the middle nodes' gate caps between them
set y [centre_row $y 3.0 {
    {nfet XSKM2 2 20 1 VIS {VSS skm} VSS}
    {nfet XSKM1 2 20 1 VIS {skm prm} VSS}
    {pfet XCMM 2 3 1 prm {VDD VDD} VDD}
    {pfet XCMP 2 3 1 prp {VDD VDD} VDD}
    {nfet XSKP1 2 20 1 VIS {prp skp} VSS}
    {nfet XSKP2 2 20 1 VIS {skp VSS} VSS}
} {VSS VIS skm skp prm prp VDD}]

# Pseudo-resistors, each side in an isolated p-well over its own deep
# n-well, which a follower holds at the side's middle node. Each row holds
# its pair in the middle and the replica strings around it.
proc ntap {x y} {
    rect nsubdiff [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect nsubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
}
proc pocket {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y1 + 1.03}]
    rect nwell [expr {$x1 - 0.4}] [expr {$y2 - 1.03}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x1 + 1.03}] [expr {$y2 + 0.4}]
    rect nwell [expr {$x2 - 1.03}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
}
set pr_width [expr {6 * (20.29 + 1.14 + 2.6)}]
set dnw_x1 [expr {$axis - $pr_width / 2.0 - 2.0}]
set dnw_x2 [expr {$axis + $pr_width / 2.0 + 2.0}]

# One pocket: its row of units and replicas at y1 and up, taps on the deep n-well's ring
# driven by the side's follower, and the channel above; returns the pocket's top and the
# channel's.
proc pr_pocket {y1 devices well nets} {
    global dnw_x1 dnw_x2 row_top
    set row_top 0
    set cy [expr {$y1 + 3.8}]
    mos_row centre $cy $devices
    foreach x [list [expr {$dnw_x1 + 0.3}] [expr {$dnw_x2 - 0.3}]] { ntap $x $cy; pin $well $x $cy }
    set y2 [expr {$cy + 1.285 + 2.5}]
    pocket $dnw_x1 $y1 $dnw_x2 $y2
    return [list $y2 [channel $row_top 1 $nets]]
}

lassign [pr_pocket [expr {$y + 6.0}] {
    {nfet XREPM1 1 20 1 IPR {IPR rm1} prm}
    {nfet XREPM2 1 20 1 IPR {rm1 prm} prm}
    {nfet XPRAM 1.1 20 1 IPR {inm prm} prm}
    {nfet XPRBM 1.1 20 1 IPR {prm AOUT} prm}
    {nfet XREPM4 1 20 1 IPR {prm rm2} prm}
    {nfet XREPM3 1 20 1 IPR {rm2 IPR} prm}
} WM {prm IPR rm1 rm2 inm AOUT WM}] dnw_y2 y

lassign [pr_pocket [expr {max($dnw_y2 + 6.5, $y + 1.0)}] {
    {nfet XREPP3 1 20 1 IPRP {IPRP rp2} prp}
    {nfet XREPP4 1 20 1 IPRP {rp2 prp} prp}
    {nfet XPRBP 1.1 20 1 IPRP {VCM prp} prp}
    {nfet XPRAP 1.1 20 1 IPRP {prp inp} prp}
    {nfet XREPP2 1 20 1 IPRP {prp rp1} prp}
    {nfet XREPP1 1 20 1 IPRP {rp1 IPRP} prp}
} WP {prp IPRP rp1 rp2 inp VCM WP}] dnw_y2 y

# MIM array, 16 x 30 units inside a ring of dummies. Rows from the top:
# fourteen ABAB rows, the centre rows U and L, fourteen BABA rows, where A
# carries Cin of the inverting input and B that of the non-inverting one.
# Each side leaves 18 spare units, placed point-symmetric about the centre.
set pitch_x 10.0
set pitch_y 10.3
set rows 30
set array_y [expr {$y + 3.0}]
set join_y [expr {$y + 1.5}]
set row_kind [dict create]
for {set i 0} {$i < 14} {incr i} { dict set row_kind $i [expr {$i % 2 ? "B" : "A"}] }
for {set i 16} {$i < 30} {incr i} { dict set row_kind $i [expr {$i % 2 ? "A" : "B"}] }
dict set row_kind 14 U
dict set row_kind 15 L

proc unit_x {j} { global pitch_x; return [expr {($j + 1) * $pitch_x + 4.38}] }
proc unit_y {i} { global pitch_y array_y rows; return [expr {$array_y + ($rows - $i) * $pitch_y + 3.65}] }

proc unit_kind {i j} {
    global row_kind rows
    if {$i < 0 || $i >= $rows || $j < 0 || $j > 15} { return ring }
    set kind [dict get $row_kind $i]
    if {$kind eq "A"} {
        if {($i == 0 && $j <= 8) || ($i == 29 && $j >= 7)} { return spare }
        return cinm
    }
    if {$kind eq "B"} {
        if {($i == 1 && $j >= 7) || ($i == 28 && $j <= 8)} { return spare }
        return cinp
    }
    if {$kind eq "U"} {
        if {$j <= 1} { return ctm }
        if {$j <= 3} { return cfm }
        if {$j >= 14} { return ctp }
        if {$j >= 12} { return cfp }
        return cl
    }
    if {$j >= 6 && $j <= 9} { return cl }
    return dummy
}

# Stubs reach a line in the channel below the unit's row (down, track 0)
# or above it (up, track 1) from the bottom-plate strip or the top plate.
set stubs {}
proc stub {i j plate dir net} {
    global stubs
    set ox [unit_x $j]
    set oy [unit_y $i]
    if {$plate eq "bottom"} { set x1 [expr {$ox + 3.88}]; set x2 [expr {$ox + 4.36}] } else { set x1 [expr {$ox - 1.3}]; set x2 [expr {$ox - 0.16}] }
    if {$dir eq "down"} {
        set chan $i; set track 0
        rect m4 $x1 [expr {$oy - 4.7}] $x2 [expr {$oy - 3.2}]
    } else {
        set chan [expr {$i - 1}]; set track 1
        rect m4 $x1 [expr {$oy + 3.2}] $x2 [expr {$oy + 4.7}]
    }
    lappend stubs [list $chan $track $net [expr {($x1 + $x2) / 2.0}]]
}

proc line_y {chan track} {
    if {$track == 0} { return [expr {[unit_y $chan] - 4.4}] }
    return [expr {[unit_y [expr {$chan + 1}]] + 4.4}]
}

box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCUNIT w 6.9 l 6.9 ccov 20
foreach cell [cellname list children lna] {
    if {[string match sky130_fd_pr__cap_mim_m3_1* $cell]} { set unit_cell $cell }
}
select cell XCUNIT
delete

set row_line [dict create]
for {set i -1} {$i <= $rows} {incr i} {
    for {set j -1} {$j <= 16} {incr j} {
        set ox [unit_x $j]
        set oy [unit_y $i]
        box [um [expr {$ox - 4.38}]] [um [expr {$oy - 3.65}]] [um [expr {$ox - 4.38}]] [um [expr {$oy - 3.65}]]
        getcell $unit_cell
        set kind [unit_kind $i $j]
        switch $kind {
            cinm { dict lappend row_line $i,inm $ox; stub $i $j bottom down IN }
            cinp { dict lappend row_line $i,inp $ox; stub $i $j bottom down INREF }
            ctm  { dict lappend row_line $i,inm $ox; stub $i $j bottom up VSS }
            cfm  { dict lappend row_line $i,inm $ox; stub $i $j bottom down AOUT }
            cfp  { dict lappend row_line $i,inp $ox; stub $i $j bottom up VCM }
            ctp  { dict lappend row_line $i,inp $ox; stub $i $j bottom down CTB }
            cl {
                if {$i == 14} { stub $i $j top down AOUT; stub $i $j bottom up VSS } else { stub $i $j top up AOUT; stub $i $j bottom down VSS }
            }
            default {
                rect m4 [expr {$ox - 0.3}] [expr {$oy - 1.0}] [expr {$ox + 4.0}] [expr {$oy + 1.0}]
                if {$kind eq "dummy"} { stub $i $j bottom [expr {$i == 14 ? "up" : "down"}] VSS }
                if {$kind eq "spare"} { stub $i $j bottom up VSS }
                if {$kind eq "ring" && $i == -1} { stub $i $j bottom down VSS }
                if {$kind eq "ring" && $i == $rows} { stub $i $j bottom up VSS }
                if {$kind eq "ring" && ($j == -1 || $j == 16) && $i < $rows} {
                    rect m3 [expr {$ox - 1.0}] [expr {[unit_y [expr {$i + 1}]] + 3.6}] [expr {$ox + 1.0}] [expr {$oy - 3.6}]
                }
            }
        }
    }
}

# Spines stand at equal distances either side of the axis, with the
# input nodes outermost, so the two inputs see mirror-image wiring. The
# reset lines stand innermost, far from the inp spine: next to it, rst
# alone coupled 0.5 fF more into inp than arstb took back, and that
# release charge put AOUT 5 mV off VCM after each ARST.
set half [expr {max($axis - [lindex $whole 0], [lindex $whole 1] - $axis, $axis + 2.0) + 2.0}]
set left_spines {VSS IN AOUT foldm sinkm ref0 prm WM}
set right_spines {ARST rst arstb VCM INREF CTB foldp sinkp sinkgate mirror VDD prp WP VBP}
set spine_x [dict create tail $axis]
set k 0
foreach net $left_spines { dict set spine_x $net [expr {$axis - $half - $k}]; incr k }
set k 0
foreach net $right_spines { dict set spine_x $net [expr {$axis + $half + $k}]; incr k }
set outer [expr {$half + max([llength $left_spines], [llength $right_spines]) + 1.0}]
dict set spine_x inm [expr {$axis - $outer}]
dict set spine_x inp [expr {$axis + $outer}]
set array_nets {VSS IN AOUT inm VCM INREF CTB inp}

# input-node lines on m5 along the rows
set m5_top [dict create]
dict for {key xs} $row_line {
    lassign [split $key ,] i net
    set oy [unit_y $i]
    set sx [dict get $spine_x $net]
    foreach ox $xs { via4 [expr {$ox - 0.73}] $oy }
    set far [expr {$net eq "inm" ? [tcl::mathfunc::max {*}$xs] - 0.73 : [tcl::mathfunc::min {*}$xs] - 0.73}]
    set sx [expr {$sx + ($net eq "inm" ? -0.8 : 0.8)}]
    rect m5 $sx [expr {$oy - 0.8}] $far [expr {$oy + 0.8}]
    if {![dict exists $m5_top $net] || $oy > [dict get $m5_top $net]} { dict set m5_top $net $oy }
}

# array lines on m4, out to the spines on m3
set array_top [dict create]
set groups [dict create]
foreach s $stubs {
    lassign $s chan track net x
    dict lappend groups $chan,$track,$net $x
}
dict for {key xs} $groups {
    lassign [split $key ,] chan track net
    set ly [line_y $chan $track]
    set sx [dict get $spine_x $net]
    set far [expr {$sx < $axis ? [tcl::mathfunc::max {*}$xs] + 0.5 : [tcl::mathfunc::min {*}$xs] - 0.5}]
    rect m4 $sx [expr {$ly - 0.3}] $far [expr {$ly + 0.3}]
    via3 $sx $ly
    if {![dict exists $array_top $net] || $ly > [dict get $array_top $net]} { dict set array_top $net $ly }
}

# OTA tracks out to their spines, then the spines
set spine_low [dict create]
set spine_high [dict create]
foreach t $tracks {
    lassign $t net ty xs
    if {[dict exists $spine_x $net]} { lappend xs [dict get $spine_x $net] }
    if {$net eq "VSS"} { lappend xs [expr {$axis - $half}] [expr {$axis + $half}] }
    # VBN has no device in the core, so its label sits on a short stub.
    if {$xs eq ""} { set xs {0.0 2.0} }
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$ty + 0.2}]
    if {![dict exists $spine_x $net]} { continue }
    via3 [dict get $spine_x $net] $ty
    if {![dict exists $spine_low $net] || $ty < [dict get $spine_low $net]} { dict set spine_low $net $ty }
    if {![dict exists $spine_high $net] || $ty > [dict get $spine_high $net]} { dict set spine_high $net $ty }
}
dict for {net sx} $spine_x {
    if {[dict exists $spine_low $net]} {
        set high [expr {$net in $array_nets ? $join_y : [dict get $spine_high $net]}]
        rect m4 [expr {$sx - 0.2}] [dict get $spine_low $net] [expr {$sx + 0.2}] $high
    }
    if {$net in {inm inp}} {
        via4 $sx $join_y
        rect m5 [expr {$sx - 0.8}] $join_y [expr {$sx + 0.8}] [expr {[dict get $m5_top $net] + 0.8}]
    } elseif {$net in $array_nets} {
        set low [expr {[dict exists $spine_low $net] ? $join_y : [unit_y $rows] - 4.4}]
        if {[dict exists $spine_low $net]} { via3 $sx $join_y }
        rect m3 [expr {$sx - 0.2}] $low [expr {$sx + 0.2}] [dict get $array_top $net]
    }
}

# labels: every port, and the inner nets that benches probe
proc tag {net layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net center $layer
}
set labelled {}
foreach t $tracks {
    lassign $t net ty xs
    if {$net ni {VDD VBN VBP VCN VCP ARST IPR IPRP VIS topm topp mirror tail foldm foldp sinkm sinkp prm prp} || $net in $labelled} { continue }
    if {$xs eq ""} { set xs {1.0} }
    tag $net m3 [lindex $xs 0] $ty
    lappend labelled $net
}
foreach net {VSS IN AOUT VCM INREF CTB} {
    tag $net m3 [dict get $spine_x $net] [expr {$join_y + 2.0}]
}
foreach net {inm inp} {
    tag $net m5 [dict get $spine_x $net] [expr {$join_y + 2.0}]
}

box [um 0] [um 0] [um 0] [um 0]
file mkdir build/gds
gds write build/gds/lna.gds
quit -noprompt
