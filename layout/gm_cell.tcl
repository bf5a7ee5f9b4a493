# DEVICES
# name   type  w     l   fingers  segments  {drain gate source}
# Types: n is hv nMOS, p is hv pMOS in the shared well, pw is hv pMOS in its own
# well with the bulk on its source. w is the finger width. A device with several
# segments is a series stack, segment k from name_k-1 to name_k.
set devices {
    M13    p    2     10  8   1  {ITUNE ITUNE VDD}
    M0     p    2     10  42  2  {t0 ITUNE VDD}
    M0C    p    2     2   6   1  {tail vb1 t0}
    M3A    p    2     10  14  2  {t3a ITUNE VDD}
    M3AC   p    2     2   2   1  {oa vb1 t3a}
    M3B    p    2     10  14  2  {t3b ITUNE VDD}
    M3BC   p    2     2   2   1  {ob vb1 t3b}
    M1A    pw   10    10  4   1  {da a sa}
    M1B    pw   10    10  4   1  {db b sb}
    M1C    pw   10    10  4   1  {dc s tc}
    M2AL   n    1     10  1   1  {oa oa la}
    M2AC   n    4     10  1   1  {la dc xa}
    M2A    n    10    10  10  1  {xa da VSS}
    M2ADC  n    4     10  1   1  {da dc xad}
    M2AD   n    10    10  10  1  {xad da VSS}
    M2BL   n    1     10  1   1  {ob ob lb}
    M2BC   n    4     10  1   1  {lb dc xb}
    M2B    n    10    10  10  1  {xb db VSS}
    M2BDC  n    4     10  1   1  {db dc xbd}
    M2BD   n    10    10  10  1  {xbd db VSS}
    M2CD   n    0.3   7.5 1   2  {dc dc VSS}
    M1     n    0.35  10  1   4  {a INP s}
    M2     n    0.35  10  1   4  {b INN s}
    MKA    n    0.3   10  1   1  {a a s}
    MKB    n    0.3   10  1   1  {b b s}
    MPA    p    0.3   10  1   2  {a ITUNE VDD}
    MPB    p    0.3   10  1   2  {b ITUNE VDD}
    M3     p    0.3   10  50  5  {c3 oa VDD}
    M4     p    0.3   10  50  5  {c4 ob VDD}
    M3C    p    1     1   28  1  {a vb1 c3}
    M4C    p    1     1   28  1  {b vb1 c4}
    M5     p    0.3   10  4   10 {c5 oa VDD}
    M5Q    p    0.3   10  2   12 {c5q oa VDD}
    M6     p    0.3   10  28  5  {c6 ob VDD}
    M7A    p    5     10  2   3  {OUT vb1 c5}
    M7B    p    5     10  2   3  {OUT vb1_keep c5}
    M7BX   p    5     10  2   3  {VSS vb1_dump c5}
    M7C    p    5     10  2   3  {OUT vb1_keep c5}
    M7CX   p    5     10  2   3  {VSS vb1_dump c5}
    M7D    p    5     10  2   3  {OUT vb1_keep c5}
    M7DX   p    5     10  2   3  {VSS vb1_dump c5}
    M7QA   p    2     10  1   3  {OUTQ vb1 c5q}
    M7QB   p    2     10  1   3  {OUTQ vb1_keep c5q}
    M7QBX  p    2     10  1   3  {VSS vb1_dump c5q}
    M7QC   p    2     10  1   3  {OUTQ vb1_keep c5q}
    M7QCX  p    2     10  1   3  {VSS vb1_dump c5q}
    M7QD   p    2     10  1   3  {OUTQ vb1_keep c5q}
    M7QDX  p    2     10  1   3  {VSS vb1_dump c5q}
    M8A    p    5     10  12  1  {f vb1 c6}
    M8B    p    5     10  12  1  {f vb1_keep c6}
    M8BX   p    5     10  12  1  {VSS vb1_dump c6}
    M8C    p    5     10  12  1  {f vb1_keep c6}
    M8CX   p    5     10  12  1  {VSS vb1_dump c6}
    M8D    p    5     10  12  1  {f vb1_keep c6}
    M8DX   p    5     10  12  1  {VSS vb1_dump c6}
    MKP    p    1     0.4 1   1  {vb1_keep DIV4H vb1}
    MKN    n    1     0.45 1  1  {vb1_keep DIV4B vb1}
    MKU    p    1     0.4 1   1  {vb1_keep DIV4B VDD}
    MDP    p    1     0.4 1   1  {vb1_dump DIV4B vb1}
    MDN    n    1     0.45 1  1  {vb1_dump DIV4H vb1}
    MDU    p    1     0.4 1   1  {vb1_dump DIV4H VDD}
    M9     n    4     10  56  1  {f9 f VSS}
    M9T    n    2.2   10  1   1  {f9 f VSS}
    M11    n    7     2   4   1  {f vb2 f9}
    M10    n    4     10  12  3  {f10 f VSS}
    M12    n    2     2   1   1  {OUT vb2 f10}
    M10Q   n    4     10  5   3  {f10q f VSS}
    M12Q   n    0.84  2   1   1  {OUTQ vb2 f10q}
    MSG    p    0.3   10  1   1  {vg ITUNE VDD}
    MSD    n    1     10  1   1  {vg vg VSS}
    MSC    n    10    10  2   1  {h vg s}
    MHD    p    0.3   10  1   1  {h h VDD}
    MHM    p    0.3   10  1   1  {wk h VDD}
    MWD    n    0.3   10  1   1  {wk wk VSS}
    MWA    n    0.3   10  1   1  {oa wk VSS}
    MWB    n    0.3   10  1   1  {ob wk VSS}
    M29    n    10    4   2   1  {s t40 VSS}
    M40    n    10    4   1   1  {t40 t40 VSS}
    M31    p    2     10  4   1  {g21 ITUNE VDD}
    M21    n    0.35  10  1   4  {d21 g21 VSS}
    M22    n    0.35  10  1   4  {d22 v0 VSS}
    M21C   n    10    2   1   1  {n vcn d21}
    M22C   n    10    2   1   1  {q22 vcn d22}
    M23    p    4     10  1   1  {k22 k22 VDD}
    M24    p    4     10  1   1  {q22 q22 k22}
    M25    p    4     10  1   1  {k25 k22 VDD}
    M26    p    4     10  1   1  {n q22 k25}
    M37    p    2     10  1   1  {k37 k37 VDD}
    M38    p    2     10  1   1  {n n k37}
    M27    p    2     10  1   1  {k27 k37 VDD}
    M28    p    2     10  1   1  {t40 n k27}
    MB0    p    2     10  2   1  {IBIAS IBIAS VDD}
    MB1    p    2     10  4   1  {x IBIAS VDD}
    M34    n    0.35  10  1   3  {x v0 VSS}
    M36    n    2     2   1   1  {VDD x v0}
    M35    n    0.35  10  1   3  {v0 v0 VSS}
    MB4    p    2     10  1   1  {vcn IBIAS VDD}
    MB5    n    4     4   1   1  {vcn vcn vb2}
    MB6    n    0.3   10  1   4  {vb2 vb2 VSS}
    MB7    n    0.3   10  1   4  {vb1 vb2 VSS}
    MB3    p    0.5   10  1   4  {vb1 vb1 VDD}
}

# RESISTORS
# name  length  {end end}, rhigh 0.5 um wide, drawn as straight bars near 56 um
set resistors {
    RDA  448   {tail sa}
    RDB  448   {tail sb}
    RDC  448   {tail tr}
    R    896   {tr tc}
    R1   1568  {g21 v0}
    RX   6176  {a b}
}
set bar_target 56.0

# CAPACITORS
# name  w  l  {top bottom}, cap_cmim
# MIM.g allows 5625 um2 a device, so the 100 x 100 um tail capacitor is four units.
set capacitors {
    XCA    20  20  {oa VDD}
    XCB    20  20  {ob VDD}
    XCAB   30  30  {oa ob}
    XCS_1  50  50  {s VSS}
    XCS_2  50  50  {s VSS}
    XCS_3  50  50  {s VSS}
    XCS_4  50  50  {s VSS}
    XCF    34  34  {VDD f}
}

set ports {VDD VSS INP INN OUT OUTQ ITUNE IBIAS DIV4H DIV4B}

array set resistor {}
foreach {name length ends} $resistors {set resistor($name) [list $length $ends]}

# Spread tokens evenly along a sequence, {token count ...}
proc spread {counts} {
    set total 0
    foreach {name n} $counts {
        set count($name) $n
        set placed($name) 0
        incr total $n
    }
    set order {}
    for {set i 0} {$i < $total} {incr i} {
        set best ""
        foreach {name n} $counts {
            if {$placed($name) >= $count($name)} continue
            set lag [expr {($i + 0.5) * $count($name) / double($total) - $placed($name)}]
            if {$best eq "" || $lag > $best_lag} {set best $name; set best_lag $lag}
        }
        lappend order $best
        incr placed($best)
    }
    return $order
}

# Bars of several resistors interleaved along one row
proc interleave {names} {
    global resistor bar_target
    set counts {}
    foreach name $names {
        lappend counts $name [expr {max(1, round([lindex $resistor($name) 0] / $bar_target))}]
    }
    return [spread $counts]
}

# FLOORPLAN
# Islands from bottom to top, each {kind rows}. A token names a device segment
# (M3_2), a device or a resistor bar. A segment named n times is drawn as n parts
# with fingers/n fingers each. DN:dev and DP:dev are dummies of dev's unit.
# The capacitors lie over the resistor bars, which use no metal above Metal2 there.
set cap_row {XCS_1 XCF XCS_2 XCA XCAB XCB XCS_3 XCS_4}
proc segments {name} {
    global devices
    return [lindex $devices [expr {[lsearch -exact $devices $name] + 5}]]
}
proc abba {a b} {
    set n [segments $a]
    if {[segments $b] != $n} {error "$a and $b differ in segments"}
    set row {}
    for {set k 1} {$k <= $n} {incr k} {
        if {$k % 2} {lappend row ${a}_$k ${b}_$k} else {lappend row ${b}_$k ${a}_$k}
    }
    return $row
}

# Common-centroid block: {token parts ...} spread over half the sequence, the
# other half mirrored, so that the block is symmetric about its centre point.
# An odd part goes to the middle. Every row is closed by two dummies.
proc centroid {counts rows dummy} {
    set middle {}
    set members [dict create]
    foreach {name n} $counts {
        set group [regsub {_[0-9]+$} $name ""]
        if {$n >= 2} {dict lappend members $group {*}[lrepeat [expr {$n / 2}] $name]}
        if {$n % 2} {lappend middle $name}
    }
    # Devices spread evenly, and the parts of each device taken in turn
    set half {}
    dict for {group names} $members {lappend half $group [llength $names]}
    set order {}
    foreach group [spread $half] {
        set names [dict get $members $group]
        lappend order [lindex $names 0]
        dict set members $group [lrange $names 1 end]
    }
    set sequence [concat $order $middle [lreverse $order]]
    set per_row [expr {int(ceil([llength $sequence] / double($rows)))}]
    set pad [expr {$per_row * $rows - [llength $sequence]}]
    set mid [expr {[llength $sequence] / 2}]
    set sequence [concat [lrepeat [expr {$pad / 2}] $dummy] \
        [lrange $sequence 0 [expr {$mid - 1}]] [lrepeat [expr {$pad % 2}] $dummy] \
        [lrange $sequence $mid end] [lrepeat [expr {$pad / 2}] $dummy]]
    set block {}
    for {set r 0} {$r < $rows} {incr r} {
        set row [lrange $sequence [expr {$r * $per_row}] [expr {($r + 1) * $per_row - 1}]]
        lappend block [concat $dummy $row $dummy]
    }
    return $block
}
# One row of an odd number of three-segment units, each unit centred on the row:
# segment 1 of unit u in slot u of the first third, segment 2 in slot
# u + (n - 1) / 2 mod n of the second, and segment 3 where the slots add up.
proc centred_triples {units dummy} {
    set n [llength $units]
    set row [lrepeat [expr {3 * $n}] ""]
    for {set u 0} {$u < $n} {incr u} {
        set unit [lindex $units $u]
        set second [expr {($u + ($n - 1) / 2) % $n}]
        set third [expr {3 * ($n - 1) / 2 - $u - $second}]
        lset row $u ${unit}_1
        lset row [expr {$n + $second}] ${unit}_2
        lset row [expr {2 * $n + $third}] ${unit}_3
    }
    return [list [concat $dummy $row $dummy]]
}
proc stack_parts {name parts} {
    set counts {}
    for {set k 1} {$k <= [segments $name]} {incr k} {lappend counts ${name}_$k $parts}
    return $counts
}

set cc_rows {}
for {set k 1} {$k <= [segments M3]} {incr k} {
    lappend cc_rows [list M3_$k M4_$k] [list M4_$k M3_$k] [list M3_$k M4_$k] [list M4_$k M3_$k]
}

# Output copies, splitters and fold mirror, each a common-centroid block
set copy_rows [centroid [concat [stack_parts M6 4] [stack_parts M5 2] [stack_parts M5Q 2]] 8 DP:M5]
set split_units {A B BX C CX D DX}
set split_counts {}
set fold_counts {}
foreach unit $split_units {
    lappend split_counts {*}[stack_parts M7$unit 2]
    lappend fold_counts M8$unit 4
}
set split_rows [centroid $split_counts 2 DP:M7A]
set tap_rows [centred_triples [lmap unit $split_units {string cat M7Q $unit}] DP:M7QA]
set fold_split_rows [centroid $fold_counts 4 DP:M8A]
set mirror_rows [centroid [concat M9 8 [stack_parts M10 4] [stack_parts M10Q 5] M9T 1] 4 DN:M9]

# TIA bias sources finger by finger, and their cascodes
set source_rows [centroid [concat [stack_parts M3A 14] [stack_parts M0 42] [stack_parts M3B 14]] 8 DP:M0]
set cascode_row [lindex [centroid {M3AC 2 M0C 6 M3BC 2} 1 DP:M0C] 0]

# The TIA mirror devices are split over two rows, each cascode beside its device.
# Dummies of the cascode's size hold its place in the other row, so that the
# parts of each mirror device lie in one column.
set floorplan [list \
    res [list [concat [interleave {RDA RDB RDC R R1}] [interleave {RX}]]] \
    n [concat [list \
        [concat DN:M1 [abba M1 M2] DN:M1] \
        [concat DN:M21 [abba M21 M22] DN:M21] \
        [concat DN:M34 [abba M34 M35] DN:M34]] \
        $mirror_rows [list \
        {DN:M2A DN:M2AC M2A M2AD DN:M2AC DN:M2AC M2BD M2B DN:M2AC DN:M2A} \
        {DN:M2A M2AC M2A M2AD M2ADC M2BDC M2BD M2B M2BC DN:M2A} \
        {MKA MWA M2AL M2CD_1 M2CD_2 M2BL MWB MKB} \
        {MSD MWD MKN MDN MB6_1 MB6_2 MB6_3 MB6_4 MB7_1 MB7_2 MB7_3 MB7_4} \
        {M11 M12 M12Q M29 M40 M21C M22C M36 MB5 MSC}]] \
    p [concat $cc_rows $copy_rows $split_rows $tap_rows $fold_split_rows $source_rows [list \
        $cascode_row \
        {M13 M31 MB0 MB1 MB4 MSG MHD MHM} \
        {MPA_1 MPA_2 MPB_1 MPB_2 M23 M24 M25 M26 M37 M38 M27 M28 MB3_1 MB3_2 MB3_3 MB3_4} \
        {M3C M4C MKP MKU MDP MDU}]] \
    pw [list {M1A M1B M1C M1C M1B M1A M1A M1B M1C M1C M1B M1A}] \
]

# GEOMETRY
set tia_outputs {oa ob}
set grid 0.005
set pitch 0.6          ;# wire pitch on metal 2 to 4
set half 0.15          ;# half wire width
set gap 1.0            ;# between devices in a row
set gap_own 3.0        ;# between devices with their own wells
set bar_pitch 1.9      ;# wide enough for the capacitor row above the bars
set ring_clear 2.0     ;# ring centre line to the nearest device or track
set island_gap 3.0

proc snap {v} {
    global grid
    return [expr {round($v / $grid) * $grid}]
}
proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# CELLS
# Every distinct device, bar and capacitor comes from the kit's generators.
array set cellinfo {}
proc make_cell {gen params} {
    global cellinfo
    set key "$gen $params"
    if {[info exists cellinfo($key)]} {return $key}
    set name [magic::gencell_makecell sg13g2::$gen {*}$params]
    load $name
    select top cell
    set bbox [box values]
    set labels {}
    set port [port first]
    while {$port >= 0} {
        set label [port $port name]
        findlabel $label
        lassign [box values] x y
        lappend labels $label [list $x $y]
        set port [port $port next]
    }
    set cellinfo($key) [list $name $bbox $labels]
    return $key
}

proc mos_params {type w l nf} {
    set gen [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set guard [expr {$type eq "pw" ? 1 : 0}]
    set bottom $guard
    # Gate contacts at the top end only, for less gate poly and Metal1 over the well.
    # A guarded device keeps both, because its ring needs the pSD enclosure.
    return [list $gen [list w $w l $l nf $nf guard $guard conn_gates 1 polycov 20 \
        topc 1 botc $bottom viasrc 0 viadrn 0 viagate 0]]
}

# DEVICE SEGMENTS
array set device {}
foreach {name type w l nf segments nets} $devices {
    set device($name) [list $type $w $l $nf $segments $nets]
}
proc segment_nets {name k} {
    global device
    lassign $device($name) type w l nf segments nets
    lassign $nets drain gate source
    set lower [string tolower $name]
    if {$k > 1} {set drain ${lower}_[expr {$k - 1}]}
    if {$k < $segments} {set source ${lower}_$k}
    return [list $drain $gate $source]
}

array set uses {}
foreach {kind rows} $floorplan {
    foreach row $rows {
        foreach token $row {incr uses($token)}
    }
}

# Bars of each resistor, and the nets at both ends of every bar
proc bar_nets {name k count} {
    global resistor
    lassign [lindex $resistor($name) 1] first last
    set top [expr {$k % 2 == 0 ? ($k < $count - 1 ? "${name}_j$k" : $last) : "${name}_j[expr {$k - 1}]"}]
    if {$k == 0} {
        set bottom $first
    } elseif {$k % 2} {
        set bottom [expr {$k < $count - 1 ? "${name}_j$k" : $last}]
    } else {
        set bottom ${name}_j[expr {$k - 1}]
    }
    return [list $top $bottom]
}

array set capacitor {}
foreach {name w l nets} $capacitors {set capacitor($name) [list $w $l $nets]}

# ITEMS
# Each item: cell key, x offset in its row, and pins {net dx dy layer side}
# relative to its centre. Side up or down picks the channel that the pin uses.
proc mos_item {name type w l nf nets} {
    global cellinfo tia_outputs
    lassign [mos_params $type $w $l $nf] gen params
    set key [make_cell $gen $params]
    lassign $cellinfo($key) cell bbox labels
    lassign $nets drain gate source
    set xs {}
    foreach {label xy} $labels {
        if {[regexp {^[DS][0-9]*$} $label]} {lassign $xy x diff_y; lappend xs $x}
        if {$label eq "G"} {set gxy $xy}
    }
    set xs [lsort -real $xs]
    set step [expr {[lindex $xs 1] - [lindex $xs 0]}]
    set x0 [lindex $xs 0]
    lassign $bbox bx1 by1 bx2 by2
    set cx [expr {($bx1 + $bx2) / 2.0}]
    set cy [expr {($by1 + $by2) / 2.0}]
    # Sources and drains leave downwards where a short gate leaves no room for a
    # Metal2 stub between theirs, and under the TIA outputs, to keep oa and ob
    # out of channels full of stack nodes
    set side [expr {abs([lindex $gxy 0] - $x0) < 0.6 || $gate in $tia_outputs ? "down" : "up"}]
    set pins {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        lappend pins [list $net [expr {$x0 + $k * $step - $cx}] [expr {$diff_y - $cy}] diff $side]
    }
    # The gate strip runs over every finger, so the gate pin may also sit on the last one
    set gx [expr {[lindex $gxy 0] - $cx}]
    lappend pins [list $gate $gx [expr {[lindex $gxy 1] - $cy}] gate up [expr {$gx + ($nf - 1) * $step}]]
    set extra {}
    if {$type eq "pw"} {
        # bulk on source: strap the source column to the device's own well ring
        set sx [expr {$x0 + $nf * $step - $cx}]
        set extra [list m1 [expr {$sx}] -0.5 [expr {$bx2 - $cx - 0.2}] 0.5]
    }
    return [list $key $pins $extra]
}

proc token_item {token} {
    global device resistor cellinfo uses bar_index part_index
    if {[regexp {^D([NP]):(.+)$} $token -> kind name]} {
        lassign $device($name) type w l
        set rail [expr {$kind eq "N" ? "VSS" : "VDD"}]
        return [mos_item $token [expr {$kind eq "N" ? "n" : "p"}] $w $l 1 [list $rail $rail $rail]]
    }
    if {[info exists resistor($token)]} {
        lassign $resistor($token) length
        set count $uses($token)
        set key [make_cell rhigh [list w 0.5 l [snap [expr {$length / double($count)}]] \
            guard 0 bar 0 vias 0]]
        if {![info exists bar_index($token)]} {set bar_index($token) 0}
        lassign [bar_nets $token $bar_index($token) $count] top bottom
        incr bar_index($token)
        lassign $cellinfo($key) cell bbox labels
        set pins {}
        foreach {label xy} $labels {
            lassign $xy x y
            if {$label eq "R1"} {
                lappend pins [list $top $x $y cont up]
            } else {
                lappend pins [list $bottom $x $y cont down]
            }
        }
        return [list $key $pins {}]
    }
    if {[regexp {^(.+)_([0-9]+)$} $token -> name k] && [info exists device($name)]} {
        set segment $k
    } else {
        set name $token
        set segment 1
    }
    lassign $device($name) type w l nf segments
    set parts $uses($token)
    if {$nf < $parts} {error "$token: $nf fingers in $parts parts"}
    set part [incr part_index($token)]
    set fingers [expr {$nf / $parts + ($part <= $nf % $parts ? 1 : 0)}]
    return [mos_item $token $type $w $l $fingers [segment_nets $name $segment]]
}

# Capacitors centred over the bars, with both leads between two bars. The top
# plate is led up past the bottom plate to TopVia1, and the bottom plate is taken
# down from its tab, each through a via stack to Metal2.
proc cap_items {row_width} {
    global cap_row capacitor cellinfo bar_pitch gap
    set x 0.0
    set placed {}
    foreach name $cap_row {
        lassign $capacitor($name) w l nets
        set key [make_cell cap_cmim [list w $w l $l wmax 75 lmax 75]]
        lassign $cellinfo($key) cell bbox labels
        lassign $bbox bx1 by1 bx2 by2
        foreach {label xy} $labels {set at($label) $xy}
        set tab [lindex $at(C2) 0]
        set xc [expr {ceil(($x - $bx1 + $tab) / $bar_pitch) * $bar_pitch - $tab}]
        if {[llength $placed] == 0} {set left [expr {$xc + $bx1}]}
        lappend placed [list $name $key $xc $tab [lindex $at(C2) 1] [lindex $at(C1) 1] $by2]
        set x [expr {$xc + $bx2 + 2 * $gap}]
    }

    # The row is centred by whole bar pitches, which keeps every lead between two bars
    set right [expr {$x - 2 * $gap}]
    set shift [expr {round(($row_width - $right - $left) / 2.0 / $bar_pitch) * $bar_pitch}]
    set items {}
    foreach cap $placed {
        lassign $cap name key xc tab tab_y top_y by2
        lassign $capacitor($name) w l nets
        set xc [expr {$xc + $shift}]
        set lead [expr {round($xc / $bar_pitch) * $bar_pitch - $xc}]
        set lead_y [expr {$by2 + 1.5}]
        set pins [list \
            [list [lindex $nets 0] $lead $lead_y top up] \
            [list [lindex $nets 1] $tab $tab_y bottom up]]
        lappend items [list $name $key $xc $pins [list top $lead $top_y $lead_y]]
    }
    return $items
}

# PASS 1: rows, items and pins
set islands {}
foreach {kind rows} $floorplan {
    set rowlist {}
    foreach row $rows {
        set items {}
        set x 0.0
        set height 0.0
        set spacing [expr {$kind eq "pw" ? $gap_own : ($kind eq "res" ? 0 : $gap)}]
        foreach token $row {
            lassign [token_item $token] key pins extra
            lassign [lindex $cellinfo($key) 1] bx1 by1 bx2 by2
            set width [expr {$bx2 - $bx1}]
            if {$kind eq "res"} {set width $bar_pitch}
            set h [expr {$by2 - $by1}]
            set height [expr {max($height, $h)}]
            lappend items [list $token $key [expr {$x + $width / 2.0}] $pins $extra]
            set x [expr {$x + $width + $spacing}]
        }
        set row_width [expr {$x - $spacing}]
        if {$kind eq "res"} {set items [concat $items [cap_items $row_width]]}
        lappend rowlist [list $items $row_width $height]
    }

    # Rows centred in their island, so that a common-centroid block keeps its centre.
    # A gate pin of oa or ob goes to the end of its device nearer the centre, where
    # their trunks run, to keep their tracks short.
    set width 0.0
    foreach row $rowlist {set width [expr {max($width, [lindex $row 1])}]}
    set centred {}
    foreach row $rowlist {
        lassign $row items row_width height
        set shift [snap [expr {($width - $row_width) / 2.0}]]
        set moved {}
        foreach item $items {
            set xc [expr {[lindex $item 2] + $shift}]
            set pins {}
            foreach pin [lindex $item 3] {
                lassign $pin net dx dy layer side other
                if {$other ne "" && $net in $tia_outputs} {
                    if {abs($xc + $other - $width / 2.0) < abs($xc + $dx - $width / 2.0)} {set dx $other}
                }
                lappend pins [list $net $dx $dy $layer $side]
            }
            lappend moved [lreplace $item 2 3 $xc $pins]
        }
        lappend centred [list $moved [expr {$row_width + $shift}] $height]
    }
    lappend islands [list $kind $centred]
}

# Channels: every row has one above, and one below if a pin points down
set x_start [expr {$ring_clear}]
set net_channels [dict create]
set channel_pins [dict create]
set channel_id 0
set island_channels {}
foreach island $islands {
    lassign $island kind rowlist
    set rowinfo {}
    foreach row $rowlist {
        lassign $row items width height
        set below -1
        set above [incr channel_id]
        foreach item $items {
            lassign $item token key xc pins
            foreach pin $pins {
                lassign $pin net dx dy layer side
                if {$side eq "down" && $below < 0} {set below [incr channel_id]}
                set ch [expr {$side eq "up" ? $above : $below}]
                dict lappend channel_pins $ch [list $net [expr {$x_start + $xc + $dx}]]
                dict set net_channels $net $ch 1
            }
        }
        lappend rowinfo [list $below $above]
    }
    lappend island_channels $rowinfo
}

# Ring ties join the top channel of their island
set ring_pins {}
foreach island $islands rowinfo $island_channels {
    lassign $island kind
    set rail [expr {$kind eq "p" ? "VDD" : "VSS"}]
    set ch [lindex $rowinfo end 1]
    dict lappend channel_pins $ch [list $rail 0.0]
    dict set net_channels $rail $ch 1
    lappend ring_pins [list $rail $ch]
}

# Trunks on Metal4 join the channels of a net, each in its own column near the
# middle of the net's pins
set net_xs [dict create]
dict for {ch pins} $channel_pins {
    foreach pin $pins {
        lassign $pin net x
        dict lappend net_xs $net $x
    }
}
set trunks [dict create]
set used [dict create]
foreach island $islands {
    foreach row [lindex $island 1] {
        foreach item [lindex $row 0] {
            foreach pin [lindex $item 3] {
                if {[lindex $pin 3] in {top bottom}} {
                    set px [expr {$x_start + [lindex $item 2] + [lindex $pin 1]}]
                    dict set used [expr {int(floor($px / $pitch))}] 1
                    dict set used [expr {int(ceil($px / $pitch))}] 1
                }
            }
        }
    }
}
# oa and ob get twin trunks with eight free columns on their outer sides, so that
# both see the same neighbours
set xs {}
foreach net $tia_outputs {lappend xs {*}[dict get $net_xs $net]}
set xs [lsort -real $xs]
set slot [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $pitch)}]
for {set step 0} {1} {incr step} {
    set centre [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
    set free 1
    for {set column [expr {$centre - 11}]} {$column <= $centre + 11} {incr column} {
        if {[dict exists $used $column]} {set free 0; break}
    }
    if {$free} break
}
for {set column [expr {$centre - 11}]} {$column <= $centre + 11} {incr column} {dict set used $column 1}
dict set trunks oa [expr {($centre - 3) * $pitch}]
dict set trunks ob [expr {($centre + 3) * $pitch}]

foreach net [lsort [dict keys $net_channels]] {
    if {$net in $tia_outputs} continue
    if {[dict size [dict get $net_channels $net]] < 2 && $net ni $ports} continue
    set xs [lsort -real [dict get $net_xs $net]]
    set slot [expr {round([lindex $xs [expr {[llength $xs] / 2}]] / $pitch)}]
    for {set step 0} {1} {incr step} {
        set column [expr {$slot + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        if {![dict exists $used $column]} break
    }
    dict set used $column 1
    dict set trunks $net [expr {$column * $pitch}]
}
proc trunk_x {net} {
    global trunks
    return [dict get $trunks $net]
}

# Tracks: left-edge assignment in each channel
set track_of [dict create]
set channel_tracks [dict create]
dict for {ch pins} $channel_pins {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set order {}
    dict for {net span} $spans {
        lassign $span lo hi
        if {[dict exists $trunks $net]} {
            set lo [expr {min($lo, [trunk_x $net])}]
            set hi [expr {max($hi, [trunk_x $net])}]
        }
        lappend order [list $net $lo $hi]
    }
    set ends {}
    foreach span [lsort -real -index 1 $order] {
        lassign $span net lo hi
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.8 < $lo} {set track $t; break}
        }
        if {$track < 0} {set track [llength $ends]; lappend ends $hi} else {lset ends $track $hi}
        dict set track_of $ch $net [list $track $lo $hi]
    }
    dict set channel_tracks $ch [llength $ends]
}
proc channel_height {ch {kind ""}} {
    global channel_tracks pitch
    set height 1.0
    if {[dict exists $channel_tracks $ch]} {
        set height [expr {[dict get $channel_tracks $ch] * $pitch + 1.0}]
    }
    # Room for a well tie strip clear of the thick-oxide edges on both sides. In the
    # n-well it lies near the top of the channel, clear of the tracks, which hold the
    # gate lines there.
    if {$kind in {n p}} {set height [expr {max($height, 2.6)}]}
    if {$kind eq "p" && [dict exists $channel_tracks $ch]} {
        set height [expr {max($height, [dict get $channel_tracks $ch] * $pitch + 2.65)}]
    }
    return $height
}

# PASS 2: vertical positions
set y 0.0
set channel_y [dict create]
set placed {}
set tie_strips {}
set island_boxes {}
foreach island $islands rowinfo $island_channels {
    lassign $island kind rowlist
    set ring 1
    set y_bottom $y
    if {$ring} {set y [expr {$y + $ring_clear}]}
    set width 0.0
    foreach row $rowlist chans $rowinfo {
        lassign $row items row_width height
        lassign $chans below above
        set width [expr {max($width, $row_width)}]
        if {$below >= 0} {
            dict set channel_y $below $y
            set y [expr {$y + [channel_height $below]}]
        }
        lappend placed [list $items [expr {$y + $height / 2.0}] $kind $below $above]
        set y [expr {$y + $height}]
        dict set channel_y $above $y
        set channel [channel_height $above $kind]
        if {$kind in {n p}} {lappend tie_strips [list $kind [expr {$y + $channel - 1.35}]]}
        set y [expr {$y + $channel}]
    }
    if {$ring} {set y [expr {$y + $ring_clear}]}
    lappend island_boxes [list $kind 0.0 $y_bottom [expr {$x_start + $width + $ring_clear}] $y]
    set y [expr {$y + $island_gap}]
}
proc track_y {ch net} {
    global channel_y track_of pitch
    lassign [dict get $track_of $ch $net] track
    return [expr {[dict get $channel_y $ch] + 0.65 + $track * $pitch}]
}

# PASS 3: drawing
load gm_cell
box values 0 0 0 0
set trunk_span [dict create]

proc via_pad {x y} {
    # Via1 with the 0.05 um end cap along x, long enough for the Metal1 area rule
    rect m1 [expr {$x - 0.22}] [expr {$y - 0.11}] [expr {$x + 0.22}] [expr {$y + 0.11}]
    square v1 $x $y 0.2
}
proc via_stack_m5 {x y} {
    square v4 $x $y 0.2
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square v3 $x $y 0.2
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    square v2 $x $y 0.2
}
proc stub {x y1 y2} {
    global half
    rect m2 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    square v2 $x $y2 0.2
}

# Devices, bars and capacitors with their pins
foreach row $placed {
    lassign $row items yc kind below above
    foreach item $items {
        lassign $item token key xc pins extra
        lassign $cellinfo($key) cell bbox
        lassign $bbox bx1 by1 bx2 by2
        # Place by the cell's origin, because getcell would align a PR boundary instead
        set x [snap [expr {$x_start + $xc - ($bx1 + $bx2) / 2.0}]]
        set yd [snap [expr {$yc - ($by1 + $by2) / 2.0}]]
        getcell $cell child 0 0 parent ${x}um ${yd}um
        set x [expr {$x + ($bx1 + $bx2) / 2.0}]
        set yd [expr {$yd + ($by1 + $by2) / 2.0}]
        if {[lindex $extra 0] eq "m1"} {
            lassign $extra layer x1 y1 x2 y2
            rect m1 [expr {$x + $x1}] [expr {$yd + $y1}] [expr {$x + $x2}] [expr {$yd + $y2}]
        } elseif {[lindex $extra 0] eq "top"} {
            # Top plate led out past the bottom plate, then TopVia1 down to Metal5
            lassign $extra layer dx y1 y2
            rect m6 [expr {$x + $dx - 1.0}] [expr {$yd + $y1 - 1.0}] [expr {$x + $dx + 1.0}] [expr {$yd + $y2 + 1.0}]
            square m5 [expr {$x + $dx}] [expr {$yd + $y2}] 1.2
            square v5 [expr {$x + $dx}] [expr {$yd + $y2}] 0.9
        }
        foreach pin $pins {
            lassign $pin net dx dy layer side
            set px [expr {$x + $dx}]
            set py [expr {$yd + $dy}]
            set ch [expr {$side eq "up" ? $above : $below}]
            if {$layer in {top bottom}} {via_stack_m5 $px $py} else {via_pad $px $py}
            stub $px $py [track_y $ch $net]
        }
    }
}

# Guard rings: substrate ties round nMOS and resistors, n-well ties round pMOS.
# The rings are 0.4 um wide, so that their thick oxide meets TGO.f on its own.
foreach box_info $island_boxes ring $ring_pins {
    lassign $box_info kind x1 y1 x2 y2
    set params [dict merge $sg13g2::ruleset {plus_diff_type hvpsd plus_contact_type hvpsc \
        sub_type psub guard_sub_surround 0 full_metal 1 diff_width 0.4}]
    if {$kind eq "p"} {
        set params [dict merge $sg13g2::ruleset {plus_diff_type hvnsd plus_contact_type hvnsc \
            sub_type nwell guard_sub_type nwell guard_sub_surround 0.62 full_metal 1 diff_width 0.4}]
        rect nwell [expr {$x1 - 0.8}] [expr {$y1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.8}]
    }
    set cx [snap [expr {($x1 + $x2) / 2.0}]]
    set cy [snap [expr {($y1 + $y2) / 2.0}]]
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    sg13g2::guard_ring [snap [expr {$x2 - $x1}]] [snap [expr {$y2 - $y1}]] $params
    lassign $ring rail ch
    set py [dict get $channel_y $ch]
    rect m1 [expr {$x1 - 0.11}] [expr {$py - 0.15}] [expr {$x1 + 0.11}] [expr {$py + 0.15}]
    square v1 $x1 $py 0.2
    stub $x1 $py [track_y $ch $rail]
}

# Tie strips above every MOS row, within the latch-up distance of every device
foreach strip $tie_strips {
    lassign $strip kind ty
    lassign [lsearch -inline -index 0 $island_boxes $kind] kind x1 y1 x2 y2
    # Diffusion wider than the contact row, so that its thick oxide meets TGO.f
    set tie [expr {$kind eq "p" ? "hvn" : "hvp"}]
    rect ${tie}sd $x1 [expr {$ty - 0.2}] $x2 [expr {$ty + 0.2}]
    rect ${tie}sc $x1 [expr {$ty - 0.15}] $x2 [expr {$ty + 0.15}]
}

# Tracks on Metal3, trunks on Metal4
dict for {ch nets} $track_of {
    dict for {net span} $nets {
        lassign $span track lo hi
        set ty [track_y $ch $net]
        set hi [expr {max($hi, $lo + 0.5)}]
        rect m3 [expr {$lo - $half}] [expr {$ty - $half}] [expr {$hi + $half}] [expr {$ty + $half}]
        if {[dict exists $trunks $net]} {
            square v3 [trunk_x $net] $ty 0.2
            dict lappend trunk_span $net $ty
        }
    }
}
set twin_ys {}
foreach net $tia_outputs {lappend twin_ys {*}[dict get $trunk_span $net]}
dict for {net ys} $trunk_span {
    set tx [trunk_x $net]
    if {$net in $tia_outputs} {set ys $twin_ys}
    set ys [lsort -real $ys]
    set top [expr {max([lindex $ys end], [lindex $ys 0] + 0.5)}]
    rect m4 [expr {$tx - $half}] [expr {[lindex $ys 0] - $half}] [expr {$tx + $half}] [expr {$top + $half}]
}

# Ports on their Metal4 trunks
set index 0
foreach net $ports {
    set tx [trunk_x $net]
    set ty [lindex [lsort -real [dict get $trunk_span $net]] 0]
    box values [snap [expr {$tx - 0.1}]]um [snap [expr {$ty - 0.1}]]um [snap [expr {$tx + 0.1}]]um [snap [expr {$ty + 0.1}]]um
    label $net c metal4
    select area label
    port make [incr index]
    select clear
}

select top cell
set out [expr {[info exists env(GDS_OUT)] ? $env(GDS_OUT) : "build/gds/gm_cell.gds"}]
file mkdir [file dirname $out]
gds write $out
puts "gm_cell: [llength $devices] device rows, trunks [dict size $trunks], box [box values]"
quit -noprompt
