# device list of ip/tia_ota.spice and ip/tia_int.spice
set in_w 2.5
set in_l 4
set in_order {1 2 0 0 3 4 4 3 0 0 2 1}
set cas_w 4
set cas_l 1
set cas_count {2 1 1 1 1}
set pcas_w 4
set pcas_l 1
set tail_w 2
set tail_l 4
set tail_units 54
set tail_rows 2
set mirror_w 0.5
set mirror_l 16
set mirror_units {4 2 2 2 2}
set mirror_rows 2
set fold_w 0.5
set fold_l 12
set fold_units {22 11 11 11 11}
set fold_rows 6
set fold_columns {1 2 3 4 0 0 0 0 4 3 2 1}
set fold_spares {0 2 4 7 8 10}
set cint_side 4.27
set cl_side 22.2
set cx_side 2.72
set cint_cover 10
set cx_cover 10
set cl_cover 3
set s1_w 4
set s2_w 2
set s3_w 1
set small_w 0.42
set switch_l 0.15

set line_pitch 0.72
set gap 0.3

load tia_core -force
drc off

proc q {v} { expr {round($v * 200.0) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

proc via {layer x y} {
    set h [dict get {via1 0.16 via2 0.185 via3 0.19} $layer]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x1 x2 {w 0.32}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.32}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

proc tap {kind y x1 x2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set cont [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    hwire metal1 $y $x1 $x2
}

# kit device by its diffusion corner, with its terminal positions
proc fet {kind name x0 y0 w l nf {top 1}} {
    if {$kind eq "p"} { set dx 0.18; set dy 0.5; set sg 0.205 } else { set dx 0; set dy 0.44; set sg 0.16 }
    box [q [expr {$x0 - $dx}]]um [q [expr {$y0 - $dy}]]um [q [expr {$x0 - $dx}]]um [q [expr {$y0 - $dy}]]um
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name w $w l $l nf $nf guard 0 topc $top botc 1
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cols [expr {$x0 + 0.145 + $i * ($l + 0.29)}] }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} { lappend fingers [expr {$x0 + 0.29 + $l / 2.0 + $i * ($l + 0.29)}] }
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    dict create cols $cols fingers $fingers half $half \
        bottom [list [expr {$y0 - $sg - 0.23}] [expr {$y0 - $sg}]] \
        top [list [expr {$y0 + $w + $sg}] [expr {$y0 + $w + $sg + 0.23}]]
}

# drain or source column to a horizontal line
proc sd_hook {x y ybus} {
    dict lappend ::hooks [q $ybus] $x
    via via1 $x $y
    vwire metal2 $x $y $ybus
    via via1 $x $ybus
}

# gate strip to the next line with metal1, or to any line through metal2
proc gate_hook {dev side ybus adjacent} {
    lassign [dict get $dev $side] s1 s2
    set half [dict get $dev half]
    foreach x [dict get $dev fingers] {
        if {$adjacent} {
            dict lappend ::hooks [q $ybus] [expr {$x - $half}] [expr {$x + $half}]
            if {$side eq "top"} { rect metal1 [expr {$x - $half}] $s1 [expr {$x + $half}] [expr {$ybus + 0.16}] } \
            else { rect metal1 [expr {$x - $half}] [expr {$ybus - 0.16}] [expr {$x + $half}] $s2 }
            continue
        }
        if {$side eq "top"} { set p1 $s1; set p2 [expr {$s1 + 0.33}] } else { set p1 [expr {$s2 - 0.33}]; set p2 $s2 }
        rect metal1 [expr {$x - max($half, 0.16)}] $p1 [expr {$x + max($half, 0.16)}] $p2
        set yv [expr {($p1 + $p2) / 2.0}]
        sd_hook $x $yv $ybus
    }
}

# horizontal lines between two rows, lowest first. A key ending in _ serves only the row
# below and one ending in ^ only the row above, so that risers from the two rows never
# meet. A key with a colon is a vss shield. Taps and shields span the row, other lines
# only their hooks.
proc zone {name keys ystart x1 x2 {taps {}} {pitch 0}} {
    global zones line_pitch buses
    if {$pitch == 0} { set pitch $line_pitch }
    set y [expr {$ystart + 0.16}]
    foreach key $keys {
        set net [regsub {[_^:].*$} $key ""]
        dict set zones $name $key $y
        set full [expr {[dict exists $taps $net] || [string match *:* $key]}]
        if {[dict exists $taps $net]} { tap [dict get $taps $net] $y $x1 $x2 }
        lappend buses [list $net $y $x1 $x2 $full]
        set y [expr {$y + $pitch}]
    }
    expr {$y - $pitch + 0.16}
}

proc line {zone key} { dict get $::zones $zone $key }

proc find {zone net mark} {
    foreach key [list $net$mark $net] {
        if {[dict exists $::zones $zone $key]} { return $key }
    }
    return ""
}

# terminal to the line of its net, below the row if there is one
proc hook_sd {col ymid net below above} {
    if {$net in $::column_nets} {
        via via1 $col $ymid
        dict lappend ::column_points $net [list $col $ymid]
        return
    }
    set key [find $below $net ^]
    if {$key ne ""} { sd_hook $col $ymid [line $below $key]; return }
    sd_hook $col $ymid [line $above [find $above $net _]]
}

proc hook_gate {dev net side below above} {
    if {$side eq "top"} {
        set key [find $above $net _]
        gate_hook $dev top [line $above $key] [expr {[lindex [dict keys [dict get $::zones $above]] 0] eq $key}]
    } else {
        set key [find $below $net ^]
        gate_hook $dev bottom [line $below $key] [expr {[lindex [dict keys [dict get $::zones $below]] end] eq $key}]
    }
}

# row of single-finger units, each {name gate drain source gateside}
proc unit_row {kind prefix w l y0 units below above} {
    set pitch [expr {$l + 1.0}]
    set index [expr {-([llength $units] / 2)}]
    set centres {}
    foreach unit $units {
        lassign $unit name gate drain source gateside
        set dev [fet $kind $prefix$name [expr {$index * $pitch - ($l + 0.58) / 2.0}] $y0 $w $l 1]
        lappend centres [expr {$index * $pitch}]
        incr index
        set ymid [expr {$y0 + $w / 2.0}]
        foreach col [dict get $dev cols] net [list $source $drain] { hook_sd $col $ymid $net $below $above }
        hook_gate $dev $gate $gateside $below $above
    }
    return $centres
}

proc row_half {count w l} {
    expr {(($count + 2) / 2) * ($l + 1.0) + $l / 2.0 + 0.29}
}

# units of the five halves spread by weight, mirrored when every count is even
proc spread {counts} {
    set even 1
    foreach count $counts { if {$count % 2} { set even 0 } }
    set slots {}
    set k 0
    foreach count $counts {
        set n [expr {$even ? $count / 2 : $count}]
        for {set i 0} {$i < $n} {incr i} { lappend slots [list [expr {($i + 0.5) / $n}] $k] }
        incr k
    }
    set order [lmap slot [lsort -real -index 0 $slots] {lindex $slot 1}]
    if {$even} { set order [concat $order [lreverse $order]] }
    return $order
}

# The top contact is drawn narrow, because Magic counts the metal4 over the plate as
# coupling to the bottom plate and adds it to Cint.
proc mim {name cx cy side cover} {
    set h [expr {$side / 2.0}]
    box [q [expr {$cx - $h - 0.93}]]um [q [expr {$cy - $h - 0.2}]]um [q [expr {$cx - $h - 0.93}]]um [q [expr {$cy - $h - 0.2}]]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side ccov $cover
}

proc label_at {text layer x y} {
    box [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $text c $layer
    port make
}

set zones {}
set buses {}
set column_nets {}
set column_points {}

# integrator columns
set column_width 18.5
set column_gap 2.0
set column_order {1 2 4 3}
set columns_left [expr {-(4 * $column_width + 3 * $column_gap) / 2.0}]
set feeder_y {0.0 1.44 2.88 4.32}
set feeder_shields {0.72 2.16 3.6 5.04}
set below {vcm 5.76 vdd 6.48 rst_b 7.2 ts_inner 7.92 tm_inner 8.64 ts_outer 9.36 tm_outer 10.08 rst 10.8 vss 11.52}
set sw_y0 12.64
set above {vss 17.64 vdd 18.36 vcm 19.08 rst_b 19.8 shift 20.52 tee 21.24 int 21.96}
set cint_bottom 22.64
set cyi [expr {$cint_bottom + 0.2 + $cint_side / 2.0}]
set cyx [expr {$cyi + ($cint_side - $cx_side) / 2.0}]
set comb_y [expr {$cyi + $cint_side / 2.0 + 1.45}]
set cap_top [expr {$cyi + $cint_side / 2.0}]

# summing node bus
set el_bottom [expr {$cap_top + 1.5}]
set el_nets {vss el4 vss el3 vss el2 vss el1 vss vcm vss}
set el_y {}
for {set i 0} {$i < [llength $el_nets]} {incr i} { lappend el_y [expr {$el_bottom + 0.2 + $i * 1.4}] }
set el_top [expr {[lindex $el_y end] + 0.2}]
proc el_line {net} {
    set i [lsearch -exact $::el_nets $net]
    lindex $::el_y $i
}

# input row
set in_y0 [expr {$el_top + 0.7}]
set in_pitch [expr {2 * ($in_l + 0.29)}]
set in_count [llength $in_order]
set drain_x {}
for {set i 0} {$i < $in_count} {incr i} {
    set half [lindex $in_order $i]
    set xc [expr {($i - ($in_count - 1) / 2.0) * $in_pitch}]
    set dev [fet n XMI${half}_$i [expr {$xc - $in_l - 0.435}] $in_y0 $in_w $in_l 2]
    lassign [dict get $dev bottom] s1 s2
    rect metal1 [expr {$xc - 0.2}] $s1 [expr {$xc + 0.2}] $s2
    rect metal1 [expr {$xc - 0.16}] [expr {$s1 - 0.1}] [expr {$xc + 0.16}] $s2
    set gate [expr {$half == 0 ? "vcm" : "el$half"}]
    via via1 $xc [expr {$s1 + 0.06}]
    vwire metal2 $xc [expr {$s1 + 0.06}] [el_line $gate]
    via via2 $xc [el_line $gate]
    dict lappend el_span $gate $xc
    dict lappend drain_x $half $xc
    dict set in_devs $i $dev
}
set in_left [expr {-($in_count / 2.0) * $in_pitch - 0.145}]
set in_right [expr {-$in_left}]
set dummy_left [fet n XDUM_in0 [expr {$in_left - ($in_l + 0.29)}] $in_y0 $in_w $in_l 1]
set dummy_right [fet n XDUM_in1 [expr {$in_right - 0.29}] $in_y0 $in_w $in_l 1]
set fold_per_row [llength $fold_columns]
set mirror_per_row [expr {int(ceil([tcl::mathop::+ {*}$mirror_units] / double($mirror_rows)))}]
set tail_per_row [expr {int(ceil($tail_units / double($tail_rows)))}]
set core_right [expr {0.5 + max($in_right + $in_l + 0.29, \
    [row_half $tail_per_row $tail_w $tail_l], [row_half $mirror_per_row $mirror_w $mirror_l], [row_half $fold_per_row $fold_w $fold_l])}]
set core_left [expr {-$core_right}]

# input drains and tail
set in_top [expr {[lindex [dict get $dummy_left top] 1]}]
set y [zone A {tail d0 d1 d2 d3 d4 vss} [expr {$in_top + $gap}] $core_left $core_right {vss p}]
set ymid [expr {$in_y0 + $in_w / 2.0}]
for {set i 0} {$i < $in_count} {incr i} {
    set dev [dict get $in_devs $i]
    lassign [dict get $dev cols] c0 c1 c2
    set half [lindex $in_order $i]
    sd_hook $c1 $ymid [line A d$half]
    sd_hook $c0 $ymid [line A tail]
    if {$i == $in_count - 1} { sd_hook $c2 $ymid [line A tail] }
}
foreach dev [list $dummy_left $dummy_right] outer {0 1} {
    sd_hook [lindex [dict get $dev cols] $outer] $ymid [line A tail]
    gate_hook $dev top [line A tail] 1
}

# cascodes, each {name half x of its source column}
proc cascode_row {kind prefix w l y0 gate gateside below above source drain places} {
    foreach place $places {
        lassign $place name k xs
        set dev [fet $kind $prefix$name [expr {$xs - 0.145}] $y0 $w $l 1]
        set ymid [expr {$y0 + $w / 2.0}]
        lassign [dict get $dev cols] c0 c1
        set d [expr {$drain eq "int" && $k == 0 ? "mir" : "$drain$k"}]
        hook_sd $c0 $ymid $source$k $below $above
        hook_sd $c1 $ymid $d $below $above
        hook_gate $dev $gate $gateside $below $above
    }
}

proc places {positions} {
    set places {}
    for {set k 0} {$k < 5} {incr k} {
        for {set j 0} {$j < [lindex $::cas_count $k]} {incr j} {
            lappend places [list $k$j $k [lindex [dict get $positions $k] $j]]
        }
    }
    return $places
}

set xmc_y0 [expr {$y + $gap + 0.39}]
set y [expr {$xmc_y0 + $cas_w + 0.39 + $gap}]
set y [zone B {vbc f0 f1 f2 f3 f4 vss vbn} $y $core_left $core_right {vss p} 1.0]
set drain_right {}
foreach {k xs} $drain_x { dict set drain_right $k [lreverse $xs] }
cascode_row n XMC $cas_w $cas_l $xmc_y0 vbc top A B d f [places $drain_right]

# tail units
set left $tail_units
set zone_below B
for {set r 0} {$r < $tail_rows} {incr r} {
    set n [expr {min($tail_per_row, $left)}]
    set left [expr {$left - $n}]
    set t_y0 [expr {$y + $gap + 0.39}]
    set y [expr {$t_y0 + $tail_w + 0.39 + $gap}]
    set side [expr {$r % 2 ? "top" : "bottom"}]
    set keys [expr {$r % 2 ? {vbn vss} : {tail}}]
    if {$r == $tail_rows - 1} { lappend keys vss^ }
    set y [zone T$r $keys $y $core_left $core_right {vss p}]
    set units [list [list d0 vss vss vss $side]]
    for {set i 0} {$i < $n} {incr i} { lappend units [list $i vbn tail vss $side] }
    lappend units [list d1 vss vss vss $side]
    unit_row n XMT$r $tail_w $tail_l $t_y0 $units $zone_below T$r
    set zone_below T$r
}
set arrays_bottom $t_y0

# mirror units
# the row that carries the output cascodes has halves 1 to 4 from left to right
set order [spread $mirror_units]
set order [concat [lrange $order [expr {[llength $order] / 2}] end] [lrange $order 0 [expr {[llength $order] / 2 - 1}]]]
for {set r 0} {$r < $mirror_rows} {incr r} {
    set m_y0 [expr {$y + $gap + 0.39}]
    set y [expr {$m_y0 + $mirror_w + 0.39 + $gap}]
    set keys [expr {$r < $mirror_rows - 1 ? {mir_ s0_ s1_ s2_ s3_ s4_ vss^} : {mir_ s0 s1 s2 s3 s4}}]
    set y [zone M$r $keys $y $core_left $core_right {vss p}]
    set units [list {d0 vss vss vss bottom}]
    set halves [lrange $order [expr {$r * $mirror_per_row}] [expr {($r + 1) * $mirror_per_row - 1}]]
    set i 0
    foreach k $halves { lappend units [list $i mir s$k vss top]; incr i }
    lappend units {d1 vss vss vss bottom}
    set centres [unit_row n XMS$r $mirror_w $mirror_l $m_y0 $units $zone_below M$r]
    set zone_below M$r
}

# output cascodes on mirror units of their own half
set mirror_x {}
foreach k $halves c [lrange $centres 1 end-1] { dict lappend mirror_x $k [expr {$c + ($mirror_l + 0.29) / 2.0}] }
set xmr_y0 [expr {$y + $gap + 0.39}]
set y [expr {$xmr_y0 + $cas_w + 0.39 + $gap}]
set y [zone F {vbnc mir_ vss:1 int1_ vss:2 int2_ vss:3 int3_ vss:4 int4_ vss:5 mir^ vss:6 int1^ vss:7 int2^ vss:8 int3^ vss:9 int4^ vss:10 vbpc} $y $core_left $core_right {} 1.0]
cascode_row n XMR $cas_w $cas_l $xmr_y0 vbnc top $zone_below F s int [places $mirror_x]
set well_bottom [expr {[line F mir^] - 0.5}]
set xmq_y0 [expr {$y + $gap + 0.435}]
set y [expr {$xmq_y0 + $pcas_w + 0.435 + $gap}]
set y [zone G {f4 f3 f2 f1 f0 vdd^} $y $core_left $core_right {vdd n} 1.8]
cascode_row p XMQ $pcas_w $pcas_l $xmq_y0 vbpc bottom F G f int [places $mirror_x]

# folding units
# Each half takes whole columns, the inverting halves mirrored about the centre. The
# drains of a column share one metal2 riser down to the cascode's line, so that no
# folding line runs along the rows.
set counts {0 0 0 0 0}
set c 0
foreach k $fold_columns {
    lset counts $k [expr {[lindex $counts $k] + $fold_rows - ($c in $fold_spares)}]
    incr c
}
if {$counts ne $fold_units} { error "folding columns hold $counts units, not $fold_units" }
set column_nets {f0 f1 f2 f3 f4}
set zone_below G
for {set r 0} {$r < $fold_rows} {incr r} {
    set p_y0 [expr {$y + $gap + 0.435}]
    set y [expr {$p_y0 + $fold_w + 0.435 + $gap}]
    set keys [expr {$r == $fold_rows - 1 ? {vbp} : {vbp vdd}}]
    set y [zone P$r $keys $y $core_left $core_right {vdd n}]
    set units [list {d0 vdd vdd vdd bottom}]
    set c 0
    foreach k $fold_columns {
        if {$r == $fold_rows - 1 && $c in $fold_spares} {
            lappend units [list s$c vdd vdd vdd bottom]
        } else {
            lappend units [list $c vbp f$k vdd top]
        }
        incr c
    }
    lappend units {d1 vdd vdd vdd bottom}
    unit_row p XMP$r $fold_w $fold_l $p_y0 $units $zone_below P$r
    set zone_below P$r
}
set column_nets {}

# column risers
foreach {net points} $column_points {
    set ybus [line G $net]
    set tops {}
    foreach point $points {
        lassign $point x ym
        set x [q $x]
        if {![dict exists $tops $x] || [dict get $tops $x] < $ym} { dict set tops $x $ym }
    }
    foreach {x ym} $tops {
        foreach other {f0 f1 f2 f3 f4} {
            set yo [line G $other]
            if {$yo <= $ybus || ![dict exists $hooks [q $yo]]} continue
            foreach xo [dict get $hooks [q $yo]] {
                if {abs($xo - $x) < 0.8} { error "riser of $net at $x meets a hook of $other" }
            }
        }
        dict lappend hooks [q $ybus] $x
        vwire metal2 $x $ybus $ym
        via via1 $x $ybus
    }
}
set arrays_top $y
rect nwell [expr {$core_left - 0.3}] $well_bottom [expr {$core_right + 0.3}] [expr {$y + 0.6}]

# load capacitors over the arrays, bottom plates joined on metal3
set cl_pitch [expr {$cl_side + 3.86}]
set cl_y [expr {($arrays_bottom + $arrays_top) / 2.0}]
set cl_half [expr {$cl_side / 2.0}]
set straps {}
for {set k 1} {$k <= 4} {incr k} {
    set cx [expr {($k - 2.5) * $cl_pitch}]
    mim XCL$k $cx $cl_y $cl_side $cl_cover
    set sx [expr {$cx - 0.73}]
    set sy [expr {$cl_y + $cl_half + 0.2 + ($k == 1 || $k == 4 ? 0.8 : 3.0)}]
    vwire metal4 $sx [expr {$cl_y + $cl_half - 1.0}] [expr {$sy + 0.2}] 0.4
    dict set straps int$k [list $sx $sy]
}
# the sheet reaches over the straps, so that no int strap runs bare above the array lines
set sheet_right [expr {$core_right + 0.3}]
rect metal3 [expr {-$sheet_right}] [expr {$cl_y - $cl_half - 0.2}] $sheet_right [expr {$cl_y + $cl_half + 3.8}]

# integrators
set sw_nets {
    S2 {n s2_w {el tee} ts}
    S1 {n s1_w {tee int} ts}
    S3 {n s3_w {tee vcm} tm}
    SL {n small_w {shift vss} rst}
    SH {n small_w {shift vcm} rst_b}
    IN {n small_w {rst_b vss} rst}
    IP {p small_w {rst_b vdd} rst}
}
set sw_x {S2 1.2 S1 3.0 S3 4.8 SL 6.6 SH 8.4 IN 10.2 IP 12.4}
set risers {int 14.8 rst_b 15.5 vcm 16.2 vdd 16.9 vss 17.6}
set cint_x 6.095
set cx_x [expr {$cint_x + $cint_side / 2.0 + 0.93 + 1.4 + $cx_side / 2.0 + 0.73}]
for {set k 1} {$k <= 4} {incr k} {
    set a [expr {$columns_left + [lsearch $column_order $k] * ($column_width + $column_gap)}]
    dict set column_left $k $a
    set track [expr {$k % 2 ? "outer" : "inner"}]

    # switches and the start-level inverter
    foreach {name spec} $sw_nets {
        lassign $spec kind width nets gate
        set w [set $width]
        set xl [expr {$a + [dict get $sw_x $name]}]
        set dev [fet $kind X${name}_$k [expr {$xl - 0.145}] $sw_y0 $w $switch_l 1 0]
        set xr [expr {$xl + 0.44}]
        set top [expr {$sw_y0 + $w}]
        rect metal1 [expr {$xl - 0.115}] $sw_y0 [expr {$xl + 0.115}] [expr {$top + 0.62}]
        rect metal1 [expr {$xl - 0.76}] [expr {$top + 0.3}] [expr {$xl + 0.115}] [expr {$top + 0.62}]
        lassign $nets left_net right_net
        set yj [expr {$top + 0.46}]
        via via1 [expr {$xl - 0.6}] $yj
        if {$left_net eq "el"} {
            vwire metal2 [expr {$xl - 0.6}] $yj [el_line el$k]
            via via2 [expr {$xl - 0.6}] [el_line el$k]
            dict lappend el_span el$k [expr {$xl - 0.6}]
        } else {
            vwire metal2 [expr {$xl - 0.6}] $yj [dict get $above $left_net]
            via via1 [expr {$xl - 0.6}] [dict get $above $left_net]
        }
        set yr [expr {$sw_y0 + min($w / 2.0, 0.5)}]
        sd_hook $xr $yr [dict get $above $right_net]
        if {$gate in {ts tm}} { set gate ${gate}_$track }
        gate_hook $dev bottom [dict get $below $gate] 0
    }

    # well and tap of the inverter pmos
    set xp [expr {$a + [dict get $sw_x IP]}]
    set tx [expr {$xp + 1.45}]
    rect nwell [expr {$xp - 0.55}] [expr {$sw_y0 - 0.6}] [expr {$tx + 0.55}] [expr {$sw_y0 + $small_w + 1.3}]
    rect nsubdiff [expr {$tx - 0.3}] [expr {$sw_y0 - 0.09}] [expr {$tx + 0.3}] [expr {$sw_y0 + 0.51}]
    rect nsubdiffcont [expr {$tx - 0.085}] [expr {$sw_y0 + 0.125}] [expr {$tx + 0.085}] [expr {$sw_y0 + 0.295}]
    rect locali [expr {$tx - 0.165}] [expr {$sw_y0 + 0.125}] [expr {$tx + 0.165}] [expr {$sw_y0 + 0.295}]
    rect mcon [expr {$tx - 0.085}] [expr {$sw_y0 + 0.125}] [expr {$tx + 0.085}] [expr {$sw_y0 + 0.295}]
    sd_hook $tx [expr {$sw_y0 + 0.21}] [dict get $above vdd]

    # local lines and risers
    set ends [dict create shift [expr {$cx_x + $cx_side / 2.0 + 0.36}] tee [expr {[dict get $sw_x S3] + 0.6}]]
    foreach {net y} $above {
        set x1 [expr {$net eq "tee" ? $a + [dict get $sw_x S2] + 0.14 : $a + 2.2}]
        set x2 [expr {[dict exists $risers $net] ? [dict get $risers $net] + 0.16 : [dict get $ends $net]}]
        hwire metal1 $y $x1 [expr {$a + $x2}]
    }
    hwire metal1 [dict get $below rst_b] [expr {$a + 2.2}] [expr {$a + [dict get $risers rst_b] + 0.16}]
    foreach {net x} $risers {
        set x [expr {$a + $x}]
        set y1 [dict get $above $net]
        set y2 [expr {$net eq "int" ? [lindex $feeder_y [expr {$k - 1}]] : [dict get $below $net]}]
        sd_hook $x $y1 $y2
    }

    # integration and start-level capacitors
    set cxi [expr {$a + $cint_x}]
    set cxx [expr {$a + $cx_x}]
    mim XCI$k $cxi $cyi $cint_side $cint_cover
    mim XCX$k $cxx $cyx $cx_side $cx_cover
    set vy [expr {$cint_bottom + 0.3}]
    via via2 [expr {$cxi + $cint_side / 2.0 + 0.2}] $vy
    vwire metal2 [expr {$cxi + $cint_side / 2.0 + 0.2}] [dict get $above int] $vy
    via via1 [expr {$cxi + $cint_side / 2.0 + 0.2}] [dict get $above int]
    set vy [expr {$cyx - $cx_side / 2.0 + 0.1}]
    via via2 [expr {$cxx + $cx_side / 2.0 + 0.2}] $vy
    vwire metal2 [expr {$cxx + $cx_side / 2.0 + 0.2}] [dict get $above shift] $vy
    via via1 [expr {$cxx + $cx_side / 2.0 + 0.2}] [dict get $above shift]

    # top plates to the summing line
    set ex [expr {$cxi - 0.73}]
    via via3 $ex [el_line el$k]
    dict lappend el_span el$k $ex
    vwire metal4 $ex [expr {$cyi + $cint_side / 2.0 - 0.35}] [el_line el$k] 0.4
    hwire metal4 $comb_y [expr {$ex - 0.2}] [expr {$cxx - 0.53}] 0.4
    vwire metal4 [expr {$cxx - 0.73}] [expr {$cyx + $cx_side / 2.0 - 0.35}] $comb_y 0.4
}
set columns_right [expr {$columns_left + 4 * $column_width + 3 * $column_gap}]

# vss shields between the columns
for {set k 0} {$k <= 4} {incr k} {
    set x [expr {$columns_left + $k * ($column_width + $column_gap) - $column_gap / 2.0}]
    via via1 $x [dict get $below vss]
    vwire metal2 $x [dict get $below vss] [lindex $el_y 0]
    via via2 $x [lindex $el_y 0]
}

# summing lines between vss shields
set left_trunks {vss vdd tail vbn mir vbp int2 shield int1}
set right_trunks {vcm vss f0 f1 f2 f3 f4 s0 s1 s2 s3 s4 int3 shield int4}
set i 0
foreach net $left_trunks { dict set trunk_x L$net [expr {$core_left - 1.0 - $i * $line_pitch}]; incr i }
set i 0
foreach net $right_trunks { dict set trunk_x R$net [expr {$core_right + 1.0 + $i * $line_pitch}]; incr i }
set edge_left [expr {[dict get $trunk_x Lint1] - 1.0}]
set edge_right [expr {[dict get $trunk_x Rint4] + 1.0}]
foreach net $el_nets y $el_y {
    if {$net eq "vss"} {
        hwire metal3 $y [expr {[dict get $trunk_x Lvss] - 0.2}] [expr {[dict get $trunk_x Rvss] + 0.2}] 0.4
        dict lappend trunk_points Lvss [list $y via2]
        dict lappend trunk_points Rvss [list $y via2]
    } elseif {$net eq "vcm"} {
        hwire metal3 $y [expr {[tcl::mathfunc::min {*}[dict get $el_span vcm]] - 0.5}] [expr {[dict get $trunk_x Rvcm] + 0.2}] 0.4
        dict lappend trunk_points Rvcm [list $y via2]
    } else {
        set xs [dict get $el_span $net]
        hwire metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}] 0.4
    }
}

# integrator lines to the trunks
foreach {net y} $below {
    switch $net {
        rst { hwire metal1 $y $edge_left [expr {$columns_right + 0.2}] }
        vss {
            tap p $y [expr {$columns_left}] [expr {$columns_right}]
            hwire metal1 $y [expr {[dict get $trunk_x Lvss] - 0.16}] [expr {[dict get $trunk_x Rvss] + 0.16}]
            dict lappend trunk_points Lvss [list $y via1]
            dict lappend trunk_points Rvss [list $y via1]
        }
        vdd {
            hwire metal1 $y [expr {[dict get $trunk_x Lvdd] - 0.16}] [expr {$columns_right + 0.2}]
            dict lappend trunk_points Lvdd [list $y via1]
        }
        vcm {
            hwire metal1 $y [expr {$columns_left - 0.2}] [expr {[dict get $trunk_x Rvcm] + 0.16}]
            dict lappend trunk_points Rvcm [list $y via1]
        }
    }
}
foreach y $feeder_shields {
    hwire metal1 $y [expr {[dict get $trunk_x Lvss] - 0.16}] [expr {[dict get $trunk_x Rvss] + 0.16}]
    dict lappend trunk_points Lvss [list $y via1]
    dict lappend trunk_points Rvss [list $y via1]
}
for {set k 1} {$k <= 4} {incr k} {
    set y [lindex $feeder_y [expr {$k - 1}]]
    set x [expr {[dict get $column_left $k] + [dict get $risers int]}]
    if {$k <= 2} {
        hwire metal1 $y [expr {[dict get $trunk_x Lint$k] - 0.16}] [expr {$x + 0.16}]
        dict lappend trunk_points Lint$k [list $y via1]
    } else {
        hwire metal1 $y [expr {$x - 0.16}] [expr {[dict get $trunk_x Rint$k] + 0.16}]
        dict lappend trunk_points Rint$k [list $y via1]
    }
}

# t-switch lines to the nearer edge
# The channels of the outer columns take the upper tracks, so that no gate riser crosses
# another channel's line.
for {set k 1} {$k <= 4} {incr k} {
    set a [dict get $column_left $k]
    set track [expr {$k % 2 ? "outer" : "inner"}]
    foreach gate {ts tm} first {S2 S3} last {S1 S3} {
        set y [dict get $below ${gate}_$track]
        if {$k <= 2} {
            hwire metal1 $y $edge_left [expr {$a + [dict get $sw_x $last] + 0.6}]
            dict set gate_ports $gate$k [list [expr {$edge_left + 0.3}] $y]
        } else {
            hwire metal1 $y [expr {$a + [dict get $sw_x $first] - 0.2}] $edge_right
            dict set gate_ports $gate$k [list [expr {$edge_right - 0.3}] $y]
        }
    }
}

# array lines to the trunks
set trimmed {}
foreach bus $buses {
    lassign $bus net y x1 x2 full
    if {!$full} {
        set xs [dict get $hooks [q $y]]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    }
    hwire metal1 $y $x1 $x2
    lappend trimmed [list $net $y $x1 $x2]
    foreach side {L R} {
        if {![dict exists $trunk_x $side$net]} continue
        set xt [dict get $trunk_x $side$net]
        if {$side eq "L"} { hwire metal1 $y [expr {$xt - 0.16}] $x1 } else { hwire metal1 $y $x2 [expr {$xt + 0.16}] }
        dict lappend trunk_points $side$net [list $y via1]
    }
}

# load capacitor straps and sheet
foreach {net strap} $straps {
    lassign $strap sx sy
    set side [expr {$net eq "int1" || $net eq "int2" ? "L" : "R"}]
    set xt [dict get $trunk_x $side$net]
    set xv [expr {$side eq "L" ? $xt + 0.6 : $xt - 0.6}]
    hwire metal4 $sy $sx $xv 0.4
    via via3 $xv $sy
    hwire metal3 $sy $xt $xv 0.4
    dict lappend trunk_points $side$net [list $sy via2]
}
set xt [dict get $trunk_x Rvss]
hwire metal3 [expr {$cl_y - $cl_half + 1.0}] $sheet_right [expr {$xt + 0.2}] 1.0
dict lappend trunk_points Rvss [list [expr {$cl_y - $cl_half + 1.0}] via2]

# trunks
foreach {key points} $trunk_points {
    set xt [dict get $trunk_x $key]
    set ys {}
    foreach point $points {
        lassign $point y kind
        via $kind $xt $y
        lappend ys $y
    }
    vwire metal2 $xt [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# vss shields between the output trunks
set top [dict get $below vss]
foreach key {Lint1 Lint2 Rint3 Rint4} {
    foreach point [dict get $trunk_points $key] { set top [expr {max($top, [lindex $point 0])}] }
}
foreach side {L R} {
    set xt [dict get $trunk_x ${side}shield]
    set xv [dict get $trunk_x ${side}vss]
    hwire metal1 [dict get $below vss] [expr {min($xt, $xv) - 0.16}] [expr {max($xt, $xv) + 0.16}]
    via via1 $xt [dict get $below vss]
    vwire metal2 $xt [dict get $below vss] $top
}

# ports
foreach net {el1 el2 el3 el4 vcm} { label_at $net metal3 [expr {[tcl::mathfunc::min {*}[dict get $el_span $net]] - 0.3}] [el_line $net] }
label_at rst metal1 [expr {$edge_left + 0.3}] [dict get $below rst]
foreach {net place} $gate_ports { label_at $net metal1 {*}$place }
foreach net {vbc vbnc vbpc} {
    foreach bus $trimmed {
        lassign $bus name y x1 x2
        if {$name eq $net} { label_at $net metal1 [expr {$x1 + 0.3}] $y; break }
    }
}
foreach key {Lvss Lvdd Lvbn Lvbp Lint1 Lint2 Rint3 Rint4} {
    set xt [dict get $trunk_x $key]
    set ys {}
    foreach point [dict get $trunk_points $key] { lappend ys [lindex $point 0] }
    label_at [string range $key 1 end] metal2 $xt [tcl::mathfunc::max {*}$ys]
}

select top cell
gds write tia_core.gds
quit -noprompt
