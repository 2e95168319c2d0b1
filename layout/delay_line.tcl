# ---------------------------------------------------------------------------
# delay_line.tcl   unit array of 21 delay cells, drawn in Magic
# ---------------------------------------------------------------------------

# ------------------------------------------------------------ device sizes
# W is the total width over nf fingers, as in the delay cell schematic.
#            name  model  W     L     nf
set devices {
    MLN2  pfet   4.0   0.15  2
    MLN1  pfet   4.0   0.15  2
    MLP1  pfet   4.0   0.15  2
    MLP2  pfet   4.0   0.15  2
    MIP   nfet   2.0   0.15  2
    MIN   nfet   2.0   0.15  2
    MT    nfet  48.0   0.50  6
}

# ------------------------------------------------------------ array
# end dummy, s2d, conditioning, cells 1 to 16, load, end dummy
set units   21
set dummies {0 20}
set first_tap_unit 2

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

# ------------------------------------------------------------ routing rules
set m3_width   0.34
set m3_pitch   0.70
set rail_vss   2.0
set rail_vdd   2.0
set rail_bias  0.40

# ------------------------------------------------------------ drawing helpers
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Via1 landing: metal1 runs on past the cut vertically, metal2 horizontally.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# ------------------------------------------------------------ device cells
# Terminals are read back from the generated cell, so a re-sized device
# needs no edit below the table.
proc mag_rects {path} {
    set rects [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                                            [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $rects
}

# Drain metal1 covers only the quarter of the strip that the drain bar
# lands on (below the centre in the load row, above it in the pair and
# tail rows), which cuts its coupling to the source strips either side.
proc make_device {model width length fingers} {
    set finger [expr {$width / $fingers}]
    set drain_end [expr {$model eq "pfet" ? "-" : "+"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${model}_01v8 \
                  w $finger l $length nf $fingers \
                  viadrn ${drain_end}25 viagb 100 viagt 100]
    load $cell
    save $cell
    select top cell
    set bbox [box values]
    set rects [mag_rects $cell.mag]

    # getcell aligns the cell's FIXED_BBOX, which lies inside its wells
    set file [open $cell.mag]
    regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} [read $file] -> fx1 fy1 fx2 fy2
    close $file
    set kind [string index $model 0]

    set strips {}
    foreach r [dict get $rects ${kind}diffc] {
        lappend strips [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    set pads_top {}
    set pads_bottom {}
    foreach r [dict get $rects polycont] {
        set x [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        set y [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
        if {$y > 0} {lappend pads_top [list $x $y]} else {lappend pads_bottom [list $x $y]}
    }
    set poly_top 0
    set poly_left 1e9
    set poly_right -1e9
    foreach r [dict get $rects poly] {
        if {[lindex $r 3] > $finger / 2.0} {
            set poly_top   [expr {max($poly_top, [lindex $r 3])}]
            set poly_left  [expr {min($poly_left, [lindex $r 0])}]
            set poly_right [expr {max($poly_right, [lindex $r 2])}]
        }
    }
    set poly_bar_top $poly_top
    foreach r [dict get $rects polycont] {
        if {[lindex $r 1] > 0} {set poly_bar_top [expr {min($poly_bar_top, [lindex $r 1])}]}
    }
    # Gates with L under 0.26 um are contacted on alternate ends, so a
    # poly bar above the diffusion ties every finger to the top contacts.
    # The contacts are painted again over it.
    set bar_bottom [expr {$finger / 2.0 + 0.075}]
    rect poly $poly_left $bar_bottom $poly_right [expr {max($poly_bar_top, $bar_bottom + 0.15)}]
    foreach r [dict get $rects polycont] {rect polycont {*}$r}

    set ring_top -1e9
    set ring_bottom 1e9
    foreach r [dict get $rects [expr {$kind eq "n" ? "psubdiffcont" : "nsubdiffcont"}]] {
        set ring_top    [expr {max($ring_top, ([lindex $r 1] + [lindex $r 3]) / 2.0)}]
        set ring_bottom [expr {min($ring_bottom, ([lindex $r 1] + [lindex $r 3]) / 2.0)}]
    }
    return [dict create cell $cell finger $finger \
                fixed_half_width  [expr {($fx2 - $fx1) * 0.0025}] \
                fixed_half_height [expr {($fy2 - $fy1) * 0.0025}] \
                half_width  [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.0025}] \
                half_height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.0025}] \
                strips [lsort -real $strips] pads_top $pads_top pads_bottom $pads_bottom \
                poly_bar_top $poly_bar_top poly_left $poly_left poly_right $poly_right \
                ring_top $ring_top ring_bottom $ring_bottom]
}

# Places a device centred at (x, y), mirrored left to right if asked, joins
# its gate fingers and returns its terminals in unit coordinates.
proc place_device {device x y mirrored} {
    set cell [dict get $device cell]
    set half_width  [dict get $device half_width]
    set half_height [dict get $device half_height]
    set fixed_width  [dict get $device fixed_half_width]
    set fixed_height [dict get $device fixed_half_height]
    box values [grid [expr {$x - $fixed_width}]]um [grid [expr {$y - $fixed_height}]]um \
               [grid [expr {$x + $fixed_width}]]um [grid [expr {$y + $fixed_height}]]um
    if {$mirrored} {getcell $cell h} else {getcell $cell}
    set sign [expr {$mirrored ? -1 : 1}]

    set finger [dict get $device finger]

    set strips {}
    foreach s [dict get $device strips] {lappend strips [expr {$x + $sign * $s}]}
    set strips [lsort -real $strips]
    set sources {}
    set drains {}
    foreach s $strips {
        if {[llength $sources] == [llength $drains]} {lappend sources $s} else {lappend drains $s}
    }

    # Gate vias sit clear of the source and drain metal.
    set clear [expr {$finger / 2.0 + 0.30}]
    # Every gate contact gets metal1 up to the minimum area.
    set top {}
    foreach pad [dict get $device pads_top] {
        lappend top [list [expr {$x + $sign * [lindex $pad 0]}] \
                          [expr {$y + max($clear, [lindex $pad 1])}]]
    }
    set bottom {}
    foreach pad [dict get $device pads_bottom] {
        lappend bottom [list [expr {$x + $sign * [lindex $pad 0]}] \
                             [expr {$y - max($clear, -[lindex $pad 1])}]]
    }
    foreach pad [concat $top $bottom] {
        lassign $pad px py
        rect metal1 [expr {$px - 0.13}] [expr {$py - 0.16}] [expr {$px + 0.13}] [expr {$py + 0.16}]
    }
    return [dict create x $x y $y finger $finger sources $sources drains $drains \
                gates_top [lsort -real -index 0 $top] gates_bottom [lsort -real -index 0 $bottom] \
                half_width $half_width half_height $half_height \
                ring_top [expr {$y + [dict get $device ring_top]}] \
                ring_bottom [expr {$y + [dict get $device ring_bottom]}]]
}

proc nearest {points x} {
    set best [lindex $points 0]
    foreach p $points {
        if {abs([lindex $p 0] - $x) < abs([lindex $best 0] - $x)} {set best $p}
    }
    return $best
}

# Source and drain vias on every strip, joined by a metal2 bar.
proc strap_strips {xs y} {
    foreach x $xs {via1 $x $y}
    hwire metal2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $y 0.26
}

# ------------------------------------------------------------ generate
set generated [dict create]
foreach {name model width length fingers} $devices {
    dict set generated $name [make_device $model $width $length $fingers]
}

# ------------------------------------------------------------ unit pitch
proc device_width {name} {
    return [expr {2.0 * [dict get $::generated $name half_width]}]
}
set load_row [expr {[device_width MLN2] + [device_width MLN1] + [device_width MLP1] + [device_width MLP2]}]
set pair_row [expr {[device_width MIP] + [device_width MIN]}]
set pitch [grid [expr {max($load_row, $pair_row + 1.0, [device_width MT])}]]
set center [grid [expr {$pitch / 2.0}]]

# Metal3 columns. The output columns sit over the drain strips of MLN1
# and MLP1. Each input column sits one track left of the matching output
# column, so the two jumpers of a tap have the same length and the
# jumpers of neighbouring units leave a track between them.
set out_offset [grid [expr {[device_width MLN1] / 2.0}]]
set column(OUTN) [expr {$center - $out_offset}]
set column(OUTP) [expr {$center + $out_offset}]
set column(INN)  [expr {$column(OUTN) - $m3_pitch}]
set column(INP)  [expr {$column(OUTP) - $m3_pitch}]
set column(TAIL) $center
set column(VBN)  [expr {$center - $m3_pitch}]

# ------------------------------------------------------------ rows
set y_vbn  [expr {0.30 + $rail_bias / 2.0}]
set y_vss  [expr {$y_vbn + $rail_bias / 2.0 + 0.40 + $rail_vss / 2.0}]
set y_tail [expr {$y_vss - [dict get $generated MT ring_bottom]}]
set y_pair [expr {$y_tail + [dict get $generated MT half_height] + [dict get $generated MIP half_height]}]
set y_load [expr {$y_pair + [dict get $generated MIP half_height] + [dict get $generated MLN1 half_height]}]

# ------------------------------------------------------------ unit cell
cellname create delay_unit
load delay_unit

set x [expr {$center - $load_row / 2.0}]
foreach {name mirrored} {MLN2 0 MLN1 0 MLP1 1 MLP2 1} {
    set half [dict get $generated $name half_width]
    set device($name) [place_device [dict get $generated $name] [expr {$x + $half}] $y_load $mirrored]
    set x [expr {$x + 2.0 * $half}]
}
set device(MIP) [place_device [dict get $generated MIP] \
                     [expr {$center - [dict get $generated MIP half_width]}] $y_pair 0]
set device(MIN) [place_device [dict get $generated MIN] \
                     [expr {$center + [dict get $generated MIN half_width]}] $y_pair 1]
set device(MT)  [place_device [dict get $generated MT] $center $y_tail 0]

# One n-well across the unit, so the load rows of neighbouring units merge
# instead of leaving a gap under the n-well spacing.
set half [dict get $generated MLN1 half_height]
rect nwell 0 [expr {$y_load - $half}] $pitch [expr {$y_load + $half}]

# load row: sources to VDD, drains to the outputs
set finger [dict get $device(MLN1) finger]
set y_source [expr {$y_load + $finger / 4.0}]
set y_drain  [expr {$y_load - $finger / 4.0}]
set sources {}
foreach name {MLN2 MLN1 MLP1 MLP2} {set sources [concat $sources [dict get $device($name) sources]]}
foreach s $sources {via1 $s $y_source}
hwire metal2 0 $pitch $y_source 0.26
foreach {side left right} {N MLN2 MLN1 P MLP1 MLP2} {
    set xs [lsort -real [concat [dict get $device($left) drains] [dict get $device($right) drains] $column(OUT$side)]]
    foreach d [concat [dict get $device($left) drains] [dict get $device($right) drains]] {via1 $d $y_drain}
    hwire metal2 [expr {[lindex $xs 0] - 0.185}] [expr {[lindex $xs end] + 0.185}] $y_drain 0.26
    via2 $column(OUT$side) $y_drain
}

# diode halves: gate to own output
foreach {side name} {N MLN1 P MLP1} {
    set gate [nearest [dict get $device($name) gates_top] $column(OUT$side)]
    via1 {*}$gate
    hwire metal2 [lindex $gate 0] $column(OUT$side) [lindex $gate 1] 0.26
    via2 $column(OUT$side) [lindex $gate 1]
    set y_diode [lindex $gate 1]
}

# biased halves: gate to the VBP rail
set y_vbp [lindex [lindex [dict get $device(MLN2) gates_bottom] 0] 1]
foreach name {MLN2 MLP2} {
    via1 {*}[nearest [dict get $device($name) gates_bottom] $center]
}
hwire metal2 0 $pitch $y_vbp 0.30

# VDD rail over the guard rings, strapped down to the source bar
set ring [dict get $device(MLN1) ring_top]
set vdd_bottom [expr {max($ring - 0.13, $y_diode + 0.13 + 0.16)}]
set y_vdd [expr {$vdd_bottom + $rail_vdd / 2.0}]
hwire metal1 0 $pitch $ring 0.32
for {set v 0.30} {$v < $pitch - 0.2} {set v [expr {$v + 0.60}]} {
    via1 $v $ring
}
hwire metal2 0 $pitch $y_vdd $rail_vdd
set x [expr {$center - $load_row / 2.0}]
foreach name {MLN2 MLN1 MLP1 MLP2} {
    vwire metal2 [expr {$x + 0.25}] $y_source $y_vdd 0.50
    set x [expr {$x + [device_width $name]}]
    vwire metal2 [expr {$x - 0.25}] $y_source $y_vdd 0.50
}

# pair: drains to the outputs, sources to the tail column
set finger [dict get $device(MIP) finger]
set y_source [expr {$y_pair - $finger / 4.0}]
set y_drain  [expr {$y_pair + $finger / 4.0}]
strap_strips [lsort -real [concat [dict get $device(MIP) sources] [dict get $device(MIN) sources]]] $y_source
via2 $column(TAIL) $y_source
foreach {side name} {N MIP P MIN} {
    foreach d [dict get $device($name) drains] {via1 $d $y_drain}
    set xs [lsort -real [concat [dict get $device($name) drains] $column(OUT$side)]]
    hwire metal2 [expr {[lindex $xs 0] - 0.185}] [expr {[lindex $xs end] + 0.185}] $y_drain 0.26
    via2 $column(OUT$side) $y_drain
}

# Pair gates cross over, so each input column lies left of its output
# column. Each jumper runs at the height of its gate wire, so the input
# columns are short landings, and the P and N jumpers lie a pair row apart.
set gate [nearest [dict get $device(MIP) gates_top] $center]
set jumper(P) [lindex $gate 1]
via1 {*}$gate
hwire metal2 [lindex $gate 0] $column(INP) $jumper(P) 0.26
via2 $column(INP) $jumper(P)
set gate [nearest [dict get $device(MIN) gates_bottom] $center]
set jumper(N) [lindex $gate 1]
via1 {*}$gate
hwire metal2 [lindex $gate 0] $column(INN) $jumper(N) 0.26
via2 $column(INN) $jumper(N)

# tail: drain up to the tail column, sources down to the VSS rail
set finger [dict get $device(MT) finger]
set y_drain  [expr {$y_tail + $finger / 4.0}]
set y_source [expr {$y_tail - $finger / 4.0}]
foreach d [dict get $device(MT) drains] {via1 $d $y_drain}
set xs [dict get $device(MT) drains]
hwire metal2 [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}] $y_drain 0.26
vwire metal2 $column(TAIL) $y_drain [expr {$y_drain - 0.60}] 0.37
via2 $column(TAIL) [expr {$y_drain - 0.60}]
foreach s [dict get $device(MT) sources] {
    via1 $s $y_source
    vwire metal2 $s $y_source $y_vss 0.32
}
set gate [nearest [dict get $device(MT) gates_top] $column(VBN)]
via1 {*}$gate
hwire metal2 [lindex $gate 0] $column(VBN) [lindex $gate 1] 0.26
via2 $column(VBN) [lindex $gate 1]
set y_vbn_top [lindex $gate 1]

# pair guard rings to the tail guard ring
set reach [expr {min([dict get $device(MT) half_width], [device_width MIP]) - 0.45}]
foreach sign {-1 1} {
    vwire metal1 [expr {$center + $sign * $reach}] [dict get $device(MT) ring_top] \
        [dict get $device(MIP) ring_bottom] 0.30
}

# VSS rail over the tail guard ring
set ring [dict get $device(MT) ring_bottom]
set reach [expr {[dict get $device(MT) half_width] - 0.30}]
hwire metal1 [expr {$center - $reach}] [expr {$center + $reach}] $ring 0.32
for {set v [expr {$center - $reach + 0.20}]} {$v < $center + $reach - 0.15} {set v [expr {$v + 0.60}]} {
    via1 $v $ring
}
hwire metal2 0 $pitch $y_vss $rail_vss
hwire metal2 0 $pitch $y_vbn $rail_bias

# metal3 columns, metal4 tap routes up to the top edge
set unit_height [grid [expr {$y_vdd + $rail_vdd / 2.0}]]
set y_pair_source [expr {$y_pair - [dict get $device(MIP) finger] / 4.0}]
set y_pair_drain  [expr {$y_pair + [dict get $device(MIP) finger] / 4.0}]
foreach side {N P} {
    set y_bottom [expr {min($jumper($side), $y_pair_drain) - 0.19}]
    vwire metal3 $column(OUT$side) $y_bottom [expr {$y_diode + 0.19}] $m3_width
    via3 $column(OUT$side) $y_diode
    vwire metal4 $column(OUT$side) $y_diode $unit_height 0.30
    # input landings 0.8 um long for the metal3 minimum area
    vwire metal3 $column(IN$side) [expr {$jumper($side) - 0.40}] [expr {$jumper($side) + 0.40}] $m3_width
}
vwire metal3 $column(VBN) [expr {$y_vbn - $rail_bias / 2.0}] [expr {$y_vbn_top + 0.17}] $m3_width
vwire metal3 $column(TAIL) [expr {$y_tail + [dict get $device(MT) finger] / 4.0 - 0.60}] $y_pair_source $m3_width

property FIXED_BBOX [list 0 0 [expr {round($pitch * 200)}] [expr {round($unit_height * 200)}]]
save delay_unit

# ------------------------------------------------------------ array
cellname create delay_line
load delay_line

for {set unit 0} {$unit < $units} {incr unit} {
    box values [grid [expr {$unit * $pitch}]]um 0um [grid [expr {($unit + 1) * $pitch}]]um [grid $unit_height]um
    getcell delay_unit
}
set width [expr {$units * $pitch}]

# bias and supply ties: end dummies park their inputs and turn off their tail
for {set unit 0} {$unit < $units} {incr unit} {
    set x0 [expr {$unit * $pitch}]
    if {$unit in $dummies} {
        vwire metal3 [expr {$x0 + $column(INP)}] $jumper(P) $y_vdd $m3_width
        vwire metal3 [expr {$x0 + $column(INN)}] $jumper(N) $y_vss $m3_width
        via2 [expr {$x0 + $column(INP)}] $y_vdd
        via2 [expr {$x0 + $column(INN)}] $y_vss
        via2 [expr {$x0 + $column(VBN)}] $y_vss
    } else {
        via2 [expr {$x0 + $column(VBN)}] $y_vbn
    }
}

# inputs: from the left edge to the s2d cell, then each output to the next unit
set s2d [expr {[lindex $dummies 0] + 1}]
foreach side {N P} {
    set x_in [expr {$s2d * $pitch + $column(IN$side)}]
    hwire metal4 0 [expr {$x_in + 0.17}] $jumper($side) $m3_width
    via3 $x_in $jumper($side)
}
# The load cell's outputs get a jumper with no vias, so tap 16's jumper has
# the same neighbours as every other.
for {set unit [expr {$s2d + 1}]} {$unit <= [lindex $dummies 1]} {incr unit} {
    foreach side {N P} {
        set x_out [expr {($unit - 1) * $pitch + $column(OUT$side)}]
        set x_in  [expr {$unit * $pitch + $column(IN$side)}]
        hwire metal4 [expr {$x_out - 0.17}] [expr {$x_in + 0.17}] $jumper($side) $m3_width
        if {$unit in $dummies} continue
        via3 $x_out $jumper($side)
        via3 $x_in $jumper($side)
    }
}

# ------------------------------------------------------------ ports
proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

pin INP metal4 0 [expr {$jumper(P) - 0.17}] 0.34 [expr {$jumper(P) + 0.17}]
pin INN metal4 0 [expr {$jumper(N) - 0.17}] 0.34 [expr {$jumper(N) + 0.17}]
for {set tap 0} {$tap <= 16} {incr tap} {
    set x0 [expr {($first_tap_unit + $tap) * $pitch}]
    foreach side {P N} {
        set x [expr {$x0 + $column(OUT$side)}]
        pin TAP$side$tap metal4 [expr {$x - 0.15}] [expr {$unit_height - 0.30}] [expr {$x + 0.15}] $unit_height
    }
}
foreach {name y height} [list VBP $y_vbp 0.30 VBN $y_vbn $rail_bias VDD $y_vdd $rail_vdd VSS $y_vss $rail_vss] {
    set y1 [expr {$y - $height / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    pin $name metal2 0 $y1 0.30 $y2
    box values [grid [expr {$width - 0.30}]]um [grid $y1]um [grid $width]um [grid $y2]um
    label $name FreeSans 0.2 0 0 0 c metal2
}

# ------------------------------------------------------------ write
set report [open delay_line.txt w]
puts $report [format "pitch_um       %.3f" $pitch]
puts $report [format "unit_height_um %.3f" $unit_height]
puts $report [format "width_um       %.3f" $width]
puts $report [format "tap_route_um   %.3f" [expr {$unit_height - $y_diode}]]
close $report

select top cell
writeall force
gds write delay_line.gds
quit -noprompt
