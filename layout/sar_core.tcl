# ---------------------------------------------------------------------------
# sar_core.tcl    drawn converter core, R-2R ladder and comparator
# ---------------------------------------------------------------------------

file mkdir build/layout
cd build/layout
drc off

# Delete the last run's cells: Magic would load them from here and draw over them.
file delete {*}[glob -nocomplain *.mag]

# ---------------------------------------------------------------------------
# Sizes (um)
# ---------------------------------------------------------------------------

set pitch        3.5     ;# strip to strip
set stub_y       85.5    ;# stub start, inside every strip head
set track_y      88.0    ;# first track from the row centre
set track_pitch  1.4
set track_h      0.8
set bank_gap     2.0     ;# channel to switch bank
set edge         176.0   ;# supply spines, both sides

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
               [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc place {cell name x y {transform {}}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 {*}$transform
    identify $name
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Via from a 0.23 um stripe; the stripe is widened round it to cover the via.
proc stripe_via {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {$y0 - 0.01}] [expr {$x + 0.13}] [expr {$y1 + 0.01}]
    rect via1   [expr {$x - 0.13}] [expr {$y0 + 0.05}] [expr {$x + 0.13}] [expr {$y1 - 0.05}]
}

# Place a generated FET centred on x y and strap it: gates to a metal1
# collector and sources to a metal2 collector on the source side, drains to
# a metal2 collector on the other. Side -1 puts the drain on the left, and
# tie 0 leaves the tap ring to the caller. Side 0 draws the device as its own
# mirror image, source on the left, for the axis of a matched group: no gate
# collector, the gate bars joined through the poly, and both collectors alike.
proc fet {name cell x y side {tie 1}} {
    set ring_x [expr {[lindex [cellname list property $cell FIXED_BBOX] 2] * 0.005}]
    set parameters [cellname list property $cell parameters]
    set w  [dict get $parameters w]
    set l  [dict get $parameters l]
    set nf [dict get $parameters nf]
    set axis [expr {$side == 0}]
    if {$axis} {
        set side 1
    }
    place $cell $name $x $y

    # stripes, sources on even ones
    if {$nf == 1} {
        set stripes [list [expr {-($l + 0.29) / 2}] [expr {($l + 0.29) / 2}]]
    } else {
        set stripes {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend stripes [expr {($i - $nf / 2.0) * ($l + 0.33)}]
        }
    }
    set half [lindex $stripes end]
    set gate_x [expr {$axis ? $x : $x - $side * ($ring_x + 0.45)}]
    set source_x [expr {$x - $side * ($ring_x + ($axis ? 0.55 : 1.05))}]
    set drain_x [expr {$x + $side * ($ring_x + 0.55)}]

    # gate bars and collector
    set bar_start [expr {$axis ? $x - $half : $x - $side * ($ring_x + 0.6)}]
    foreach sign {1 -1} {
        rect metal1 $bar_start                  [expr {$y + $sign * ($w / 2.0 + 0.16)}] \
                    [expr {$x + $side * $half}] [expr {$y + $sign * ($w / 2.0 + 0.39)}]
    }
    if {!$axis} {
        riser metal1 $gate_x [expr {$y - $w / 2.0 - 0.39}] [expr {$y + $w / 2.0 + 0.39}] 0.3
    }

    # body tied to the first source
    if {$tie} {
        rect locali [expr {$x - $side * ($ring_x - 0.085)}] [expr {$y - 0.15}] \
                    [expr {$x - $side * $half}]             [expr {$y + 0.15}]
    }

    # source and drain bars, one of each at least
    set bars [expr {max($nf == 1 ? 1 : 2, int($w / 2.4))}]
    set bar_height [expr {min(1.0, max(0.36, $w - 0.44))}]
    for {set j 0} {$j < $bars} {incr j} {
        set centre [expr {$y + ($j - ($bars - 1) / 2.0) * 2.4}]
        set y0 [expr {$centre - $bar_height / 2}]
        set y1 [expr {$centre + $bar_height / 2}]
        if {$nf == 1 || $j % 2 == 0} {
            set last [expr {$nf == 1 ? 0 : $nf}]
            rect metal2 [expr {$source_x - $side * 0.25}] $y0 \
                        [expr {$x + $side * ([lindex $stripes $last] + 0.13)}] $y1
            for {set i 0} {$i <= $last} {incr i 2} {
                stripe_via [expr {$x + $side * [lindex $stripes $i]}] $y0 $y1
            }
        }
        if {$nf == 1 || $j % 2 == 1} {
            rect metal2 [expr {$x + $side * ([lindex $stripes 1] - 0.13)}] $y0 \
                        [expr {$drain_x + $side * 0.25}] $y1
            for {set i 1} {$i <= $nf} {incr i 2} {
                stripe_via [expr {$x + $side * [lindex $stripes $i]}] $y0 $y1
            }
        }
    }
    set top [expr {$y + (($bars - 1) / 2.0) * 2.4 + $bar_height / 2}]
    set bottom [expr {2 * $y - $top}]
    riser metal2 $source_x $bottom $top 0.5
    riser metal2 $drain_x  $bottom $top 0.5
    return [dict create gate $gate_x source $source_x drain $drain_x]
}

proc riser {layer x y0 y1 width} {
    rect $layer [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1
}

proc via {type x y width height} {
    rect $type [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
               [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Load a cell first: a generator run with none loaded leaves the box in its
# own cell, and every later placement fails.
load dac

proc generate {device args} {
    magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args
}

set strip        [generate res_high_po_2p85  w 2.85  l 170      nx 1   guard 0]
set series       [generate res_high_po_2p85  w 2.85  l 170.105  nx 1   guard 0]
set switch_p     [generate pfet_01v8         w 10    l 0.15     nf 40  guard 1]
set switch_n     [generate nfet_01v8         w 6     l 0.15     nf 16  guard 1]
set gate_p_up    [generate pfet_01v8         w 4     l 0.15     nf 1   guard 1]
set gate_p_down  [generate nfet_01v8         w 0.84  l 0.15     nf 1   guard 1]
set gate_n_up    [generate pfet_01v8         w 1     l 0.15     nf 1   guard 1]
set gate_n_down  [generate nfet_01v8         w 2     l 0.15     nf 1   guard 1]

# ---------------------------------------------------------------------------
# Switch cells
# ---------------------------------------------------------------------------

# Rows, rails and lines, y in cell coordinates
set switch_y    8.0
set driver_y    23.5
set gate_low    14.8
set gate_high   15.3
set vdda_low    16.0
set vdda_high   17.5
set vss_low     18.0
set vss_high    19.5
set input_low   27.0
set input_high  27.4
set leg_x       11.47   ;# leg pin
set input_x     6.0     ;# d pin

proc rails {x0 x1} {
    global vdda_low vdda_high vss_low vss_high
    rect metal3 $x0 $vdda_low $x1 $vdda_high
    rect metal3 $x0 $vss_low  $x1 $vss_high
}

proc leg_switch {} {
    global switch_p switch_n gate_p_up gate_p_down gate_n_up gate_n_down
    global switch_y driver_y gate_low gate_high vdda_low vdda_high vss_low vss_high
    global input_low input_high leg_x
    load leg_switch

    # switches, drains facing
    set msp [fet MSP $switch_p  0.0  $switch_y  1]
    set msn [fet MSN $switch_n 17.18 $switch_y -1]
    rect metal2 [dict get $msp drain] [expr {$switch_y - 4.6}] \
                [dict get $msn drain] [expr {$switch_y + 4.1}]
    via via2 $leg_x [expr {$switch_y - 4.0}] 1.0 1.0
    riser metal3 $leg_x 0.0 [expr {$switch_y - 3.5}] 1.0

    # drivers, drains facing
    set mpp [fet MPP $gate_p_up   -6.0  $driver_y  1]
    set mpn [fet MPN $gate_p_down -1.82 $driver_y -1]
    set mnp [fet MNP $gate_n_up   14.0  $driver_y  1]
    set mnn [fet MNN $gate_n_down 18.18 $driver_y -1]
    rect metal2 [dict get $mpp drain] $gate_low [dict get $mpn drain] [expr {$driver_y + 0.5}]
    rect metal2 [dict get $mnp drain] $gate_low [dict get $mnn drain] [expr {$driver_y + 0.5}]

    # gate lines to the switches
    rect metal2 [expr {[dict get $msp gate] - 0.15}] $gate_low [dict get $mpn drain] $gate_high
    rect metal2 [dict get $mnp drain] $gate_low [expr {[dict get $msn gate] + 0.15}] $gate_high
    foreach device [list $msp $msn] {
        riser metal1 [dict get $device gate] [expr {$switch_y + 2.0}] $gate_high 0.3
        via via1 [dict get $device gate] [expr {($gate_low + $gate_high) / 2}] 0.3 0.5
    }

    # sources to the rails
    set top [expr {$driver_y + 0.5}]
    foreach {device y0 y1} [list $msp [expr {$switch_y - 2.0}] $vdda_high \
                                 $msn [expr {$switch_y - 2.0}] $vss_high \
                                 $mpp $vdda_low $top  $mnp $vdda_low $top \
                                 $mpn $vss_low  $top  $mnn $vss_low  $top] {
        riser metal2 [dict get $device source] $y0 $y1 0.5
    }
    foreach device [list $msp $mpp $mnp] {
        via via2 [dict get $device source] [expr {($vdda_low + $vdda_high) / 2}] 0.5 1.0
    }
    foreach device [list $msn $mpn $mnn] {
        via via2 [dict get $device source] [expr {($vss_low + $vss_high) / 2}] 0.5 1.0
    }
    rails -12.0 23.5

    # input to the driver gates
    foreach device [list $mpp $mpn $mnp $mnn] {
        riser metal1 [dict get $device gate] [expr {$driver_y - 1.5}] $input_high 0.3
    }
    rect metal1 [expr {[dict get $mpp gate] - 0.15}] $input_low \
                [expr {[dict get $mnn gate] + 0.15}] $input_high
}

proc term_switch {} {
    global switch_n switch_y vdda_low vdda_high vss_low vss_high term_leg_x
    load term_switch

    # always on, gate on vdda
    set mst [fet MST $switch_n 0.0 $switch_y 1]
    set term_leg_x [expr {[dict get $mst drain] + 0.5}]
    riser metal2 $term_leg_x [expr {$switch_y - 4.5}] [expr {$switch_y + 1.7}] 1.0
    via via2 $term_leg_x [expr {$switch_y - 4.0}] 1.0 1.0
    riser metal3 $term_leg_x 0.0 [expr {$switch_y - 3.5}] 1.0
    riser metal1 [dict get $mst gate] [expr {$switch_y + 2.0}] $vdda_high 0.3
    rect metal1 [dict get $mst gate] $vdda_low -1.5 $vdda_high
    via via1 -2.0 [expr {($vdda_low + $vdda_high) / 2}] 1.0 1.0
    rect metal2 -2.5 $vdda_low 0.5 $vdda_high
    via via2 0.0 [expr {($vdda_low + $vdda_high) / 2}] 1.0 1.0
    riser metal2 [dict get $mst source] [expr {$switch_y - 2.0}] $vss_high 0.5
    via via2 [dict get $mst source] [expr {($vss_low + $vss_high) / 2}] 0.5 1.0
    rails -6.0 6.0
}

# ---------------------------------------------------------------------------
# Ladder
# ---------------------------------------------------------------------------

# Ends of every unit, top first. Even nodes lie on the top channel, so each
# series unit crosses the row once and each leg returns to its node's side.
proc node {bit} {
    expr {$bit == 9 ? "vdac" : "node$bit"}
}

proc ends {bit a b} {
    expr {$bit % 2 ? [list $b $a] : [list $a $b]}
}

for {set bit 0} {$bit <= 9} {incr bit} {
    set unit(RL${bit}A) [ends $bit [node $bit] mid$bit]
    set unit(RL${bit}B) [ends $bit leg$bit mid$bit]
    if {$bit < 9} {
        set unit(RS$bit) [ends $bit [node $bit] [node [expr {$bit + 1}]]]
    }
}
set unit(RTA) {node0 mid_term}
set unit(RTB) {leg_term mid_term}
set unit(RD)  {vss vss}

# The two MSB units collect on tracks of their own, joined by one strap.
set unit(RL9A) {mid9_a vdac}
set unit(RL9B) {mid9_b leg9}

# Bits 9, 8 and 7 interleaved, every unit centred on the row centre
set centre {RL9A RL9B RL8A RL8B RL7A RL7B RL7A RL7B RL8B RS8 RS8 RS8
            RL9B RL8A RL9A RL8A RL9A RL9B RL7B RL8B RL7A}

# Lower bits, from the centre outward, mirrored
set left  {RS7 RL6A RL6B RS6 RL5A RL5B RS2 RL2A RL2B RS1 RL1A RL1B}
set right {RS5 RL4A RL4B RS4 RL3A RL3B RS3 RL0A RL0B RS0 RTA  RTB}

#         bit  bank    leg switch from its B unit
set switches {
          9    bottom  -26.25
          8    top       1.75
          7    bottom   26.25
          6    top      -1.75
          5    bottom   -1.75
          4    top       1.75
          3    bottom    1.75
          2    top      -1.75
          1    bottom   -1.75
          0    top       1.75
}

proc strips {units} {
    set out {}
    foreach name $units {
        lappend out $name $name $name
    }
    return $out
}

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / [llength $values]}
}

# Inner and outer edge of a channel track
proc track {side index} {
    global track_y track_pitch track_h
    set sign [expr {$side eq "top" ? 1 : -1}]
    set inner [expr {$track_y + $index * $track_pitch}]
    list [expr {$sign * $inner}] [expr {$sign * ($inner + $track_h)}]
}

# Switch cell with its leg pin on x, mirrored left of the centre and below the row
proc bank_place {cell name side x pin_x} {
    global bank
    set flip_x [expr {$x < 0 ? -1 : 1}]
    set flip_y [expr {$side eq "top" ? 1 : -1}]
    set transform [dict get {1,1 {} -1,1 h 1,-1 v -1,-1 180} $flip_x,$flip_y]
    place $cell $name [expr {$x - $flip_x * $pin_x}] $bank($side) $transform
    return [list $flip_x $flip_y]
}

# Join of two neighbouring tracks
proc strap {side a b x} {
    global nets
    set y0 [lindex [track $side [lsearch $nets($side) $a]] 0]
    set y1 [lindex [track $side [lsearch $nets($side) $b]] 1]
    rect metal2 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y1
}

proc dac {} {
    global unit centre left right switches pitch stub_y track_y track_pitch track_h bank_gap edge
    global strip series leg_x term_leg_x vdda_low vdda_high vss_low vss_high input_low input_high input_x
    global nets bank dac_pins vdac_track
    load dac

    # strips, two dummies at each end
    set row [concat RD RD [lreverse [strips $left]] $centre [strips $right] RD RD]
    set middle [expr {([llength $row] - 1) / 2.0}]
    set slot 0
    foreach name $row {
        set x [expr {($slot - $middle) * $pitch}]
        set index [expr {[incr used($name)] - 1}]
        set instance [expr {$name eq "RD" ? "XRD$index" : "X${name}_$index"}]
        place [expr {[string match RS* $name] ? $series : $strip}] $instance $x 0
        lappend centres($name) $x
        lassign $unit($name) top bottom
        lappend stubs(top,$top) $x
        lappend stubs(bottom,$bottom) $x
        incr slot
    }

    # channels and banks
    foreach side {top bottom} sign {1 -1} {
        set keys [array names stubs $side,*]
        set nets($side) [lsort -dictionary [lmap key $keys {lindex [split $key ,] 1}]]
        set depth [expr {$track_y + [llength $nets($side)] * $track_pitch + $bank_gap}]
        set bank($side) [expr {$sign * $depth}]
    }

    # leg switches beside their legs
    foreach {bit side offset} $switches {
        set x [expr {[mean $centres(RL${bit}B)] + $offset}]
        lassign [bank_place leg_switch Xswitch$bit $side $x $leg_x] flip_x flip_y
        set y0 [lindex [track $side [lsearch $nets($side) leg$bit]] 0]
        rect metal3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $bank($side)
        lappend drops($side,leg$bit) $x
        set pin_x [expr {$x + $flip_x * ($input_x - $leg_x)}]
        set pin_y [expr {$bank($side) + $flip_y * $input_low}]
        set pin_far [expr {$bank($side) + $flip_y * $input_high}]
        lappend dac_pins [list d$bit metal1 [expr {$pin_x - 0.2}] $pin_y [expr {$pin_x + 0.2}] $pin_far]
    }
    set x [expr {[mean $centres(RTB)] + 1.75}]
    bank_place term_switch Xswitch_term top $x $term_leg_x
    set y0 [lindex [track top [lsearch $nets(top) leg_term]] 0]
    rect metal3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $bank(top)
    lappend drops(top,leg_term) $x

    # bank rails and supply spines
    foreach side {top bottom} sign {1 -1} {
        set base $bank($side)
        rect metal3 [expr {-$edge - 1.5}] [expr {$base + $sign * $vdda_low}] \
                    [expr {$edge - 2.0}]  [expr {$base + $sign * $vdda_high}]
        rect metal3 [expr {-$edge + 2.0}] [expr {$base + $sign * $vss_low}] \
                    [expr {$edge + 1.5}]  [expr {$base + $sign * $vss_high}]
        lappend drops($side,vss) [expr {$edge + 1.5}]
    }
    rect metal3 [expr {-$edge - 3.0}] [expr {$bank(bottom) - $vdda_high}] \
                [expr {-$edge}]       [expr {$bank(top) + $vdda_high}]
    rect metal3 $edge                 [expr {$bank(bottom) - $vss_high}] \
                [expr {$edge + 3.0}]  [expr {$bank(top) + $vss_high}]
    lappend dac_pins [list vdda metal3 [expr {-$edge - 3.0}] -1.5 [expr {-$edge}] 1.5]
    lappend dac_pins [list vss metal3 $edge -1.5 [expr {$edge + 3.0}] 1.5]

    # stubs and tracks
    set join_x [expr {[tcl::mathfunc::min {*}$stubs(top,mid9_a) {*}$stubs(top,mid9_b)] - 2.5}]
    set reach(top,mid9_a)    $join_x
    set reach(top,mid9_b)    $join_x
    set reach(bottom,vdac)   [expr {$edge + 2.5}]
    foreach side {top bottom} sign {1 -1} {
        set outer [lindex [track $side [expr {[llength $nets($side)] - 1}]] 1]
        foreach net $nets($side) index [lsearch -all $nets($side) *] {
            lassign [track $side $index] y0 y1
            set hits [concat $stubs($side,$net) [lindex [array get drops $side,$net] 1] \
                             [lindex [array get reach $side,$net] 1]]
            rect metal2 [expr {[tcl::mathfunc::min {*}$hits] - 1.5}] $y0 \
                        [expr {[tcl::mathfunc::max {*}$hits] + 1.5}] $y1
            foreach x $stubs($side,$net) {
                rect metal1 [expr {$x - 1.0}] [expr {$sign * $stub_y}] [expr {$x + 1.0}] $outer
                rect via1   [expr {$x - 1.0}] $y0 [expr {$x + 1.0}] $y1
            }
            foreach x [lindex [array get drops $side,$net] 1] {
                rect via2 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1
            }
            if {$net eq "vdac"} {
                set vdac_track [list $y0 $y1]
                lappend dac_pins [list vdac metal2 [expr {$edge + 3.2}] $y0 [expr {$edge + 4.0}] $y1]
            }
        }
    }

    # MSB leg join
    strap top mid9_a mid9_b $join_x

    foreach port $dac_pins {
        pin {*}$port
    }
}

# ---------------------------------------------------------------------------
# Comparator rows
# ---------------------------------------------------------------------------

# The comparator is drawn on its side and placed transposed (90v), so its
# rows run along x here and along y in sar_core. From y = 0, the edge that
# faces the ladder: vss rail, NMOS row, channel, PMOS row with the MIM
# capacitors, vdda rail, resistor lines.
set vss_rail       {0.6 1.6}
set nmos_taps      2.3     ;# NMOS tap ring bottoms
set via_rise       0.45    ;# stub vias beyond a tap ring
set entry_gap      0.4
set channel_pitch  0.6
set channel_h      0.4
set cap_clearance  1.5     ;# MIM to unrelated metal3, 1.34 at least
set cap_reach      7.0     ;# MIM length below the PMOS taps, the rest rises over the vdda rail
set line_pitch     2.0     ;# resistor lines
set column_pitch   1.5     ;# metal3 columns from the resistor heads

# Rows, left to right. Side -1 puts the drain on the left, and side 0 marks
# the row's axis device; a MIM gives its top and bottom plates in the gate
# and source columns. Between the shields of each row lies the core: the
# preamplifier with its auto-zero and input switches and the StrongARM,
# mirrored about the axis through XMH1 and XMH2. The floating gates store
# every charge that reaches them after the auto-zero, and a mirrored core
# makes that charge alike on both sides. The output latch lies left of the
# core, and the phase logic and the strobe delay right of it.
#             device  model          w     l     nf  gate        source  drain      side
set nmos_row {
              XMO1    nfet_01v8      1     0.15  1   q_b         vss     out         1
              XMS8    nfet_01v8      1     0.15  1   q           vss     stack2      1
              XMS7    nfet_01v8      1     0.15  1   reset_b     stack2  q_b         1
              XMS4    nfet_01v8      1     0.15  1   q_b         vss     stack1      1
              XMS3    nfet_01v8      1     0.15  1   set_b       stack1  q           1
              XMU7    nfet_01v8      1     0.15  1   o2_b        vss     reset_b     1
              XMU3    nfet_01v8      1     0.15  1   o1_b        vss     set_b       1
              XMN0    nfet_01v8      1     0.5   1   strobe      vss     tail_n      1
              shield  vss
              XMU5    nfet_01v8      1     0.15  1   o2          vss     o2_b       -1
              XML2    nfet_01v8      2     0.15  1   o1          x2      o2         -1
              XMN2    nfet_01v8_lvt  4     0.3   1   pre1        tail_n  x2          1
              guard   vss
              feed    inp
              XMB1    nfet_01v8_lvt  0.42  0.15  1   connect     inp     plate1      1
              XMA1    nfet_01v8_lvt  0.42  0.15  1   delay1_b    inn     plate1     -1
              XMQ1    nfet_01v8      0.42  0.15  1   clk_b       pre1    gate1      -1
              XMP0_0  nfet_01v8      4     2     2   bias_tail   vss     tail_p      1
              XMP1    nfet_01v8      4     1     1   gate1       tail_p  pre1        1
              XMH1    nfet_01v8      0.42  0.15  1   hold        pre1    pre2        0
              XMP2    nfet_01v8      4     1     1   gate2       tail_p  pre2       -1
              XMP0_1  nfet_01v8      4     2     2   bias_tail   vss     tail_p     -1
              XMQ3    nfet_01v8      0.42  0.15  1   clk_b       pre2    gate2       1
              XMA3    nfet_01v8_lvt  0.42  0.15  1   delay1_b    inn     plate2      1
              XMB3    nfet_01v8_lvt  0.42  0.15  1   connect     inn     plate2     -1
              feed    inn
              guard   vss
              XMN1    nfet_01v8_lvt  4     0.3   1   pre2        tail_n  x1         -1
              XML1    nfet_01v8      2     0.15  1   o2          x1      o1          1
              XMU1    nfet_01v8      1     0.15  1   o1          vss     o1_b        1
              shield  vss
              XMT5    nfet_01v8      1     0.15  1   strobe_b    vss     strobe      1
              XMT1    nfet_01v8      1     0.15  1   clk_d       nand2   strobe_b    1
              XMT2    nfet_01v8      1     0.15  1   delay3      vss     nand2       1
              XMJ5    nfet_01v8      1     0.15  1   hold_b      vss     hold        1
              XMJ1    nfet_01v8      0.84  0.15  1   delay0      nand3   hold_b      1
              XMJ2    nfet_01v8      0.84  0.15  1   amplify_b   vss     nand3       1
              XMK5    nfet_01v8      1     0.15  1   connect_b   vss     connect     1
              XMK1    nfet_01v8      0.84  0.15  1   clk_d       nand1   connect_b   1
              XMK2    nfet_01v8      0.84  0.15  1   delay1      vss     nand1       1
              XMD7    nfet_01v8      0.42  0.15  1   delay1_b    vss     delay1      1
              XMD5    nfet_01v8      0.42  0.15  1   delay0      vss     delay1_b    1
              XMD3    nfet_01v8      0.42  0.15  1   delay0_b    vss     delay0      1
              XMD1    nfet_01v8      0.42  0.15  1   clk_d       vss     delay0_b    1
              XMC3    nfet_01v8      1     0.15  1   clk_b       vss     clk_d       1
              XMC1    nfet_01v8      1     0.15  1   clk         vss     clk_b       1
              XMD9    nfet_01v8      0.42  0.5   1   amplify_rc  vss     amplify_b   1
              XMD15   nfet_01v8      0.42  0.15  1   delay3_b    vss     delay3      1
              XMD13   nfet_01v8      0.42  0.5   1   delay_rc    vss     delay3_b    1
              XMDR    nfet_01v8      0.42  0.15  1   clk_b       vss     delay_rc    1
              feed    vss
}
set pmos_row {
              XMO2    pfet_01v8      2     0.15  1   q_b         vdda    out         1
              XMS6    pfet_01v8      1     0.15  1   q           vdda    q_b         1
              XMS5    pfet_01v8      1     0.15  1   reset_b     vdda    q_b         1
              XMS2    pfet_01v8      1     0.15  1   q_b         vdda    q           1
              XMS1    pfet_01v8      1     0.15  1   set_b       vdda    q           1
              XMU8    pfet_01v8      2     0.15  1   o2_b        vdda    reset_b     1
              XMU4    pfet_01v8      2     0.15  1   o1_b        vdda    set_b       1
              shield  vdda
              XMU6    pfet_01v8      1     0.15  1   o2          vdda    o2_b       -1
              XML4    pfet_01v8      3     0.15  1   o1          vdda    o2         -1
              XMR2    pfet_01v8      1     0.15  1   strobe      vdda    o2         -1
              XMR4    pfet_01v8      1     0.15  1   strobe      vdda    x2         -1
              guard   vdda
              XMB2    pfet_01v8_lvt  0.42  0.35  1   connect_b   inp     plate1      1
              XMA2    pfet_01v8_lvt  0.42  0.35  1   delay1      inn     plate1     -1
              XCI1    cap_mim_m3_1   7     7     1   gate1       plate1  -          -1
              XMQ2    pfet_01v8      0.42  0.15  1   clk_d       pre1    gate1      -1
              XCP1    cap_mim_m3_1   3.5   3.5   1   pre1        vss     -          -1
              XMH2    pfet_01v8      0.42  0.15  1   hold_b      pre1    pre2        0
              XCP2    cap_mim_m3_1   3.5   3.5   1   pre2        vss     -           1
              XMQ4    pfet_01v8      0.42  0.15  1   clk_d       pre2    gate2       1
              XCI2    cap_mim_m3_1   7     7     1   gate2       plate2  -           1
              XMA4    pfet_01v8_lvt  0.42  0.35  1   delay1      inn     plate2      1
              XMB4    pfet_01v8_lvt  0.42  0.35  1   connect_b   inn     plate2     -1
              guard   vdda
              XMR3    pfet_01v8      1     0.15  1   strobe      vdda    x1          1
              XMR1    pfet_01v8      1     0.15  1   strobe      vdda    o1          1
              XML3    pfet_01v8      3     0.15  1   o2          vdda    o1          1
              XMU2    pfet_01v8      1     0.15  1   o1          vdda    o1_b        1
              shield  vdda
              XCB     cap_mim_m3_1   7     7     1   bias_tail   vss     -           1
              XMT6    pfet_01v8      2     0.15  1   strobe_b    vdda    strobe      1
              XMT3    pfet_01v8      1     0.15  1   clk_d       vdda    strobe_b    1
              XMT4    pfet_01v8      1     0.15  1   delay3      vdda    strobe_b    1
              XMJ6    pfet_01v8      2     0.15  1   hold_b      vdda    hold        1
              XMJ3    pfet_01v8      0.84  0.15  1   delay0      vdda    hold_b      1
              XMJ4    pfet_01v8      0.84  0.15  1   amplify_b   vdda    hold_b      1
              XMK6    pfet_01v8      2     0.15  1   connect_b   vdda    connect     1
              XMK3    pfet_01v8      0.84  0.15  1   clk_d       vdda    connect_b   1
              XMK4    pfet_01v8      0.84  0.15  1   delay1      vdda    connect_b   1
              XMD8    pfet_01v8      0.42  0.15  1   delay1_b    vdda    delay1      1
              XMD6    pfet_01v8      0.42  0.15  1   delay0      vdda    delay1_b    1
              XMD4    pfet_01v8      0.42  0.15  1   delay0_b    vdda    delay0      1
              XMD2    pfet_01v8      0.42  0.15  1   clk_d       vdda    delay0_b    1
              XMC4    pfet_01v8      2     0.15  1   clk_b       vdda    clk_d       1
              XMC2    pfet_01v8      2     0.15  1   clk         vdda    clk_b       1
              XMD10   pfet_01v8      0.42  0.5   1   amplify_rc  vdda    amplify_b   1
              XCA     cap_mim_m3_1   2.2   2.2   1   amplify_rc  vss     -           1
              XMD16   pfet_01v8      0.84  0.15  1   delay3_b    vdda    delay3      1
              XMD14   pfet_01v8      0.42  0.5   1   delay_rc    vdda    delay3_b    1
              XCD     cap_mim_m3_1   10    10    1   delay_rc    vss     -           1
}

# Resistor lines, centres from the axis, heads on metal3 columns beyond the
# rows. The load resistors lie mirrored on the first line with
# their pre heads inward, dropped onto the terminals of XMH2 below, and
# their vdda heads go straight down to the rail. The bias resistor on the
# next line keeps the strobe delay's copy and the amplify delay, folded in
# two halves joined on the left, away from the loads.
#            strip   l      centre  line  left head   right head
set strips {
             XRL1    74     -40.5   0     vdda        pre1
             XRL2    74      40.5   0     pre2        vdda
             XRB     110     0      1     nbias       bias_tail
             XRD     74      0      2     connect     delay_rc
             XRA_0   25      0      3     join        connect
             XRA_1   25      0      4     join        amplify_rc
}

# Channel tracks, bottom first. Nets on one track go left to right; a net
# that enters the core is drawn across it mirrored, and the pairs share a
# track, each net on its own side. The StrongARM's outputs cross the core on
# two tracks, so shields fence them in, and each sees the other and a shield.
# Keep inn on the lowest track, with inp beside it and no switching net near.
# inn is the ladder's output, slow to recover, and a strobe edge that reaches
# it lands on plate2 alone: 0.6 fF of strobe on vdac gave 0.4 mV of offset.
set channel_tracks {
    {out stack2 stack1 inn strobe_b delay0_b delay_rc}
    {q_b set_b inp nand2 nand3 nand1 clk}
    {q plate1 plate2 delay3}
    {reset_b gate1 gate2 delay0 delay3_b}
    {tail_p amplify_b}
    {pre1 pre2 amplify_rc}
    vss
    bias_tail
    shield
    o2
    o1
    shield
    {x2 x1}
    tail_n
    shield
    strobe
    o1_b
    o2_b
    hold
    hold_b
    clk_b
    clk_d
    delay1_b
    delay1
    connect
    connect_b
}

# ---------------------------------------------------------------------------
# Comparator cell
# ---------------------------------------------------------------------------

# Generated part of a row entry or strip, made once for each size
proc part {model w l {nf 1}} {
    global parts
    if {![info exists parts($model,$w,$l,$nf)]} {
        set parts($model,$w,$l,$nf) [switch -glob $model {
            cap*    {generate $model w $w l $l}
            res*    {generate $model w $w l $l nx 1 guard 0}
            default {generate $model w $w l $l nf $nf guard 1}
        }]
    }
    return $parts($model,$w,$l,$nf)
}

# Half size of a FET's tap ring
proc ring {cell axis} {
    expr {[lindex [cellname list property $cell FIXED_BBOX] [expr {$axis eq "x" ? 2 : 3}]] * 0.005}
}

# Room left and right of an entry's centre, and its depth from the taps
proc extent {entry} {
    global via_rise cap_clearance cap_reach
    lassign $entry name model w l nf gate source drain side
    if {$name in {feed shield guard}} {
        return {0.5 0.5 0}
    }
    set cell [part $model $w $l $nf]
    if {$model eq "cap_mim_m3_1"} {
        set far   [expr {$w / 2.0 + 1.8}]
        set near  [expr {$w / 2.0 + 1.0}]
        set depth [expr {min($l, $cap_reach) + 0.2 + $cap_clearance}]
    } else {
        set far   [expr {[ring $cell x] + ($side == 0 ? 0.8 : 1.3)}]
        set near  [expr {[ring $cell x] + 0.8}]
        set depth [expr {2 * [ring $cell y] + $via_rise + 0.7}]
    }
    expr {$side == -1 ? [list $near $far $depth] : [list $far $near $depth]}
}

proc depth {table} {
    tcl::mathfunc::max {*}[lmap entry [split [string trim $table] \n] {lindex [extent $entry] 2}]
}

# Distance from a row's start to the centre of its axis device
proc offset {table} {
    global entry_gap
    set x 0.0
    foreach entry [split [string trim $table] \n] {
        lassign [extent $entry] left right
        if {[lindex $entry 8] eq "0"} {
            return [expr {$x + $left}]
        }
        set x [expr {$x + $left + $right + $entry_gap}]
    }
    error "the row has no axis device"
}

# The core of a row, from its shields inward, must pair every entry with
# one of the same part on the other side, turned the other way.
proc mirrored {table} {
    set entries [split [string trim $table] \n]
    set shields [lsearch -all -index 0 $entries shield]
    set core [lrange $entries [expr {[lindex $shields 0] + 1}] [expr {[lindex $shields 1] - 1}]]
    set axis [lsearch -exact [lmap entry $core {lindex $entry 8}] 0]
    foreach left [lreverse [lrange $core 0 [expr {$axis - 1}]]] right [lrange $core [expr {$axis + 1}] end] {
        lassign $left  name_a model_a w_a l_a nf_a - - - side_a
        lassign $right name_b model_b w_b l_b nf_b - - - side_b
        if {$name_a in {feed guard} || $name_b in {feed guard}} {
            set alike [expr {$name_a eq $name_b}]
        } else {
            set alike [expr {"$model_a $w_a $l_a $nf_a" eq "$model_b $w_b $l_b $nf_b" && $side_a == -$side_b}]
        }
        if {!$alike} {
            error "$name_a and $name_b do not mirror each other about the axis"
        }
    }
}

# MOS with its tap ring on the row's tap line, terminals to the rail or as
# stubs into the channel: metal1 up from the NMOS row, metal3 down from the PMOS
proc mos {kind name cell x side gate source drain} {
    global stubs nmos_taps pmos_taps vss_rail vdda_rail via_rise
    set w [dict get [cellname list property $cell parameters] w]
    set ring_y [ring $cell y]
    if {$kind eq "nmos"} {
        lassign [list 1 vss $nmos_taps [mean $vss_rail] metal1 via1] toward body taps rail layer cut
    } else {
        lassign [list -1 vdda $pmos_taps [mean $vdda_rail] metal3 via2] toward body taps rail layer cut
    }
    set y [expr {$taps + $toward * $ring_y}]
    set ends [fet $name $cell $x $y $side [expr {$source eq $body}]]
    set v [expr {$y + $toward * ($ring_y + $via_rise)}]

    # gate from the bar on the channel side
    set bar [expr {$y + $toward * ($w / 2.0 + 0.16)}]
    if {$kind eq "nmos"} {
        lappend stubs [list $gate $x [expr {$bar + 0.2}] metal1]
    } else {
        rect metal1 [expr {$x - 0.15}] $bar [expr {$x + 0.15}] [expr {$v - 0.2}]
        rect metal2 [expr {$x - 0.2}] [expr {$v - 0.2}] [expr {$x + 0.2}] [expr {$v + 0.2}]
        via via1 $x $v 0.3 0.3
        via via2 $x $v 0.3 0.3
        lappend stubs [list $gate $x $v metal3]
    }

    # sources and drains
    foreach net [list $source $drain] at [list [dict get $ends source] [dict get $ends drain]] {
        if {$net eq $body} {
            riser metal2 $at $y $rail 0.5
        } else {
            riser metal2 $at $y [expr {$v + $toward * 0.2}] 0.5
            via $cut $at $v 0.3 0.3
            lappend stubs [list $net $at $v $layer]
        }
    }
}

# MIM with its top edge on the PMOS tap line, or above it over the vdda rail
# when longer than the reach; both plates stub down
proc mim {name cell x side top bottom} {
    global stubs pmos_taps cap_reach
    set parameters [cellname list property $cell parameters]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    set y [expr {$pmos_taps - min($l, $cap_reach) + $l / 2.0 - 0.2}]
    place $cell $name $x $y [expr {$side == 1 ? "" : "h"}]
    lappend stubs [list $top    [expr {$x - $side * 0.73}]          $y metal4]
    lappend stubs [list $bottom [expr {$x + $side * ($w / 2.0 + 0.6)}] $y metal3]
}

# Net crossing a row: vdda down from its rail, vss up from its rail, the
# inputs up from the cell edge
proc feed {kind net x} {
    global stubs vss_rail vdda_rail comparator_pins
    if {$kind eq "pmos"} {
        via via2 $x [mean $vdda_rail] 0.3 0.3
        lappend stubs [list $net $x [mean $vdda_rail] metal3]
    } elseif {$net eq "vss"} {
        via via1 $x [mean $vss_rail] 0.3 0.3
        lappend stubs [list $net $x [mean $vss_rail] metal1]
    } else {
        set comparator_pins($net) [list metal1 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] 0.6]
        pin $net {*}$comparator_pins($net)
        lappend stubs [list $net $x 0.2 metal1]
    }
}

# Supply across the whole channel, at the edges of the core and between the
# input switches and the StrongARM, so that stubs on one side of it see
# nothing of the other
proc shield {kind net x} {
    global vss_rail vdda_rail channel_bottom channel_top
    if {$kind eq "nmos"} {
        via via1 $x [mean $vss_rail] 0.3 0.3
        rect metal1 [expr {$x - 0.15}] [lindex $vss_rail 0] [expr {$x + 0.15}] $channel_top
    } else {
        via via2 $x [mean $vdda_rail] 0.3 0.3
        rect metal3 [expr {$x - 0.2}] $channel_bottom [expr {$x + 0.2}] [lindex $vdda_rail 1]
    }
}

# Row placed so that its axis device lies on the axis; returns its ends
proc row {kind table} {
    global entry_gap nmos_taps pmos_taps axis_x shields
    set start [expr {$axis_x - [offset $table]}]
    set x $start
    foreach entry [split [string trim $table] \n] {
        lassign $entry name model w l nf gate source drain side
        lassign [extent $entry] left right
        set x [expr {$x + $left}]
        if {$name eq "feed"} {
            feed $kind $model $x
        } elseif {$name in {shield guard}} {
            shield $kind $model $x
            if {$name eq "shield"} {
                lappend shields $x
            }
        } elseif {$model eq "cap_mim_m3_1"} {
            mim $name [part $model $w $l] $x $side $gate $source
        } else {
            mos $kind $name [part $model $w $l $nf] $x $side $gate $source $drain
        }
        set x [expr {$x + $right + $entry_gap}]
    }

    # tap rings joined along the row, for the separate wells
    set taps [expr {$kind eq "nmos" ? $nmos_taps : $pmos_taps}]
    rect locali $start [expr {$taps - 0.085}] $x [expr {$taps + 0.085}]
    list $start $x
}

# Resistor strip along x from its left end; returns its head centres
proc strip {name cell left y} {
    set l [dict get [cellname list property $cell parameters] l]
    set x [expr {$left + $l / 2.0 + 2.05}]
    place $cell $name $x $y 90
    set heads {}
    foreach sign {-1 1} {
        set head [expr {$x + $sign * ($l / 2.0 + 1.0)}]
        rect metal1 [expr {$head - 1.0}] [expr {$y - 0.25}] [expr {$head + 1.0}] [expr {$y + 0.25}]
        via via1 $head $y 1.6 0.3
        lappend heads $head
    }
    return $heads
}

# Head to a metal3 column at x, which ends on the vdda rail or in the channel
proc column {net head y x} {
    global stubs vdda_rail
    rect metal2 [expr {min($head - 0.9, $x - 0.25)}] [expr {$y - 0.25}] \
                [expr {max($head + 0.9, $x + 0.25)}] [expr {$y + 0.25}]
    via via2 $x $y 0.3 0.3
    if {$net eq "vdda"} {
        rect metal3 [expr {$x - 0.2}] [expr {[mean $vdda_rail] - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        via via2 $x [mean $vdda_rail] 0.3 0.3
    } else {
        lappend stubs [list $net $x $y metal3]
    }
}

# Head straight down onto the nearest metal3 stub of its net in the PMOS row
proc drop {net head y} {
    global stubs
    set x {}
    foreach stub $stubs {
        lassign $stub name at - layer
        if {$name eq $net && $layer eq "metal3" && ($x eq {} || abs($at - $head) < abs($x - $head))} {
            set x $at
        }
    }
    column $net $head $y $x
}

# Metal2 tracks, stubs ending on them
proc channel {tracks ends} {
    global stubs channel_bottom channel_pitch channel_h axis_x shields
    foreach stub $stubs {
        lappend spans([lindex $stub 0]) [lindex $stub 1]
    }
    foreach {net x} $ends {
        lappend spans($net) $x
    }

    # inp and inn alike: one span, and stubs of both across both tracks
    set spans(inp) [set spans(inn) [concat $spans(inp) $spans(inn)]]

    # Every net that reaches between the inner shields, but the pairs' own
    # and the inputs, is drawn mirrored out to the outer ones, so that both
    # sides of the core run beside the same metal.
    set distances [lmap x $shields {expr {abs($x - $axis_x)}}]
    set inner [tcl::mathfunc::min {*}$distances]
    set outer [tcl::mathfunc::max {*}$distances]
    set paired {gate1 gate2 pre1 pre2 plate1 plate2 x2 x1}
    foreach net [array names spans] {
        set low  [tcl::mathfunc::min {*}$spans($net)]
        set high [tcl::mathfunc::max {*}$spans($net)]
        if {$net ni [concat $paired inp inn] && $low < $axis_x + $inner && $high > $axis_x - $inner} {
            set half [expr {max($axis_x - max($low, $axis_x - $outer), min($high, $axis_x + $outer) - $axis_x)}]
            lappend spans($net) [expr {$axis_x - $half}] [expr {$axis_x + $half}]
        }
    }
    foreach {one two} $paired {
        set one_span [lmap x [list [tcl::mathfunc::max {*}$spans($one)] [tcl::mathfunc::min {*}$spans($one)]] {
            format %.3f [expr {2 * $axis_x - $x}]}]
        set two_span [lmap x [list [tcl::mathfunc::min {*}$spans($two)] [tcl::mathfunc::max {*}$spans($two)]] {
            format %.3f $x}]
        if {$one_span ne $two_span} {
            error "$one and $two are not drawn mirrored: $one_span against $two_span"
        }
    }

    # shield tracks across the core, tied to the vdda shields at both ends
    set spans(shield) [list [expr {$axis_x - $outer}] [expr {$axis_x + $outer}]]

    foreach track $tracks index [lsearch -all $tracks *] {
        set y0 [expr {$channel_bottom + $index * $channel_pitch}]
        set last -1e9
        foreach net [lsearch -all -inline -not $track -] {
            set left  [expr {[tcl::mathfunc::min {*}$spans($net)] - 0.5}]
            set right [expr {[tcl::mathfunc::max {*}$spans($net)] + 0.5}]
            if {$left < $last + 0.3} {
                error "$net overlaps the net before it on its track"
            }
            set last $right
            set level($net) [list $y0 [expr {$y0 + $channel_h}]]
            set reach($net) $level($net)
            rect metal2 $left $y0 $right [expr {$y0 + $channel_h}]
            if {$net eq "shield"} {
                foreach x $spans(shield) {
                    via via2 $x [mean $level($net)] 0.3 0.3
                }
            }
        }
    }
    foreach net [array names spans] {
        if {![info exists level($net)]} {
            error "no channel track for $net"
        }
    }
    set both [lsort -real [concat $level(inp) $level(inn)]]
    set reach(inp) [set reach(inn) [list [lindex $both 0] [lindex $both end]]]

    foreach stub $stubs {
        lassign $stub net x y layer
        lassign $reach($net) low high
        set middle [mean $level($net)]
        switch $layer {
            metal1 {
                rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$high + 0.05}]
                via via1 $x $middle 0.3 0.3
            }
            metal3 {
                rect metal3 [expr {$x - 0.2}] [expr {$low - 0.05}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                via via2 $x $middle 0.3 0.3
            }
            metal4 {
                rect metal4 [expr {$x - 0.3}] [expr {$low - 0.1}] [expr {$x + 0.3}] $y
                via metal3 $x $middle 0.6 0.6
                via via3 $x $middle 0.4 0.4
                via via2 $x $middle 0.3 0.3
            }
        }
    }
    return [array get level]
}

proc comparator {} {
    global nmos_row pmos_row strips channel_tracks stubs comparator_pins comparator_span shields
    global vss_rail vdda_rail nmos_taps pmos_taps channel_bottom channel_top channel_pitch channel_h
    global line_pitch column_pitch axis_x
    set stubs {}
    set shields {}
    mirrored $nmos_row
    mirrored $pmos_row

    # bands, from the generated parts
    set channel_bottom [expr {$nmos_taps + [depth $nmos_row]}]
    set channel_top [expr {$channel_bottom + ([llength $channel_tracks] - 1) * $channel_pitch + $channel_h}]
    set pmos_taps [expr {$channel_top + [depth $pmos_row]}]
    set vdda_rail [list [expr {$pmos_taps + 0.6}] [expr {$pmos_taps + 1.6}]]
    set lines [expr {[lindex $vdda_rail 1] + 1.2}]
    foreach {name l centre line first second} $strips {
        set cells($name) [part res_high_po_0p35 0.35 $l]
    }
    load comparator

    # rows on one axis
    set axis_x [expr {0.5 + [offset $nmos_row]}]
    lassign [row nmos $nmos_row] nmos_start nmos_end
    lassign [row pmos $pmos_row] pmos_start pmos_end

    # ends of the cell, past the rows and the resistors' vdda columns
    set start [expr {min($nmos_start, $pmos_start)}]
    set end [expr {max($nmos_end, $pmos_end)}]
    foreach {name l centre line first second} $strips {
        set start [expr {min($start, $axis_x + $centre - $l / 2.0 - 1.0 - $column_pitch)}]
        set end [expr {max($end, $axis_x + $centre + $l / 2.0 + 1.0 + $column_pitch)}]
    }
    set land [expr {$pmos_end + 1.0}]
    set column(left) [expr {$start - 1.0}]
    set column(right) [expr {max($end, $land + 1.5) + 1.0}]

    # resistor lines, columns outward from both ends
    set top_line [expr {$lines + [tcl::mathfunc::max {*}[lmap {name l centre line first second} $strips {set line}]] * $line_pitch}]
    foreach {name l centre line first second} $strips {
        set y [expr {$lines + $line * $line_pitch}]
        set heads [strip $name $cells($name) [expr {$axis_x + $centre - $l / 2.0 - 2.05}] $y]
        foreach net [list $first $second] head $heads side {left right} sign {-1 1} {
            switch $net {
                join {
                    lappend joins $head $y
                }
                nbias {
                    set comparator_pins(nbias) [list metal1 [expr {$head - 0.3}] $y [expr {$head + 0.3}] \
                                                       [expr {$top_line + 1.0}]]
                }
                vdda {
                    column $net $head $y [expr {$head + $sign * $column_pitch}]
                }
                pre1 -
                pre2 {
                    drop $net $head $y
                }
                default {
                    column $net $head $y $column($side)
                    set column($side) [expr {$column($side) + $sign * $column_pitch}]
                }
            }
        }
    }
    lassign $joins head y0 - y1
    rect metal1 [expr {$head - 1.0}] $y0 [expr {$head + 1.0}] $y1

    # channel, rails and pins
    set start [expr {$column(left) + $column_pitch - 0.7}]
    set end [expr {$column(right) - $column_pitch + 0.7}]
    set level [channel $channel_tracks [list clk $end out $start]]
    set comparator_span [list $start $end]
    pin vss  metal2 $start [lindex $vss_rail 0]  $end [lindex $vss_rail 1]
    pin vdda metal2 $start [lindex $vdda_rail 0] $end [lindex $vdda_rail 1]
    foreach net {clk out} x [list $end $start] {
        lassign [dict get $level $net] y0 y1
        set comparator_pins($net) [list metal2 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] $y1]
    }
    foreach net {nbias clk out} {
        pin $net {*}$comparator_pins($net)
    }

    # landing for the vdda strap, on the rail between the rows and the columns
    set comparator_pins(vdda) [list metal2 [expr {$land - 0.5}] [lindex $vdda_rail 0] \
                                           [expr {$land + 0.5}] [lindex $vdda_rail 1]]
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------

# Comparator cell coordinates to sar_core ones
proc turned {layer x0 y0 x1 y1} {
    global comparator_at
    lassign $comparator_at x y
    list $layer [expr {$x + $y0}] [expr {$y + $x0}] [expr {$x + $y1}] [expr {$y + $x1}]
}

proc sar_core {} {
    global dac_pins edge vdac_track bank vdda_low vdda_high
    global comparator_pins comparator_at comparator_span vss_rail
    load sar_core
    place dac Xdac 0 0

    # ladder ports
    foreach port $dac_pins {
        if {[lindex $port 0] ne "vdac"} {
            pin {*}$port
        }
    }

    # comparator beside the ladder, its vdda landing in line with the top bank rail
    set strap_y [expr {$bank(top) + ($vdda_low + $vdda_high) / 2}]
    lassign $comparator_pins(vdda) - left - right
    set x0 [expr {$edge + 5.0}]
    set y0 [expr {$strap_y - ($left + $right) / 2}]
    set comparator_at [list $x0 $y0]
    place comparator Xcomparator $x0 $y0 90v

    # vdac and ain alike, straight on metal1, and vdac up from its track on metal2
    set vdac_y [mean $vdac_track]
    foreach port {vdac ain} feed {inn inp} {
        lassign [turned {*}$comparator_pins($feed)] layer - bottom right top
        set y [expr {($bottom + $top) / 2}]
        rect metal1 [expr {$edge + 3.2}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
        pin $port metal1 [expr {$edge + 3.2}] [expr {$y - 0.2}] [expr {$edge + 3.8}] [expr {$y + 0.2}]
        set feed_y($port) $y
    }
    rect metal2 [expr {$edge + 3.4}] [expr {min($vdac_y, $feed_y(vdac)) - 0.2}] \
                [expr {$edge + 3.8}] [expr {max($vdac_y, $feed_y(vdac)) + 0.2}]
    via via1 [expr {$edge + 3.6}] $feed_y(vdac) 0.3 0.3

    # vss bridges from the ladder's spine
    lassign $comparator_span start end
    foreach share {0.1 0.5 0.9} {
        set y [expr {$y0 + $start + $share * ($end - $start)}]
        rect metal3 [expr {$edge + 0.5}] [expr {$y - 1.0}] [expr {$x0 + [lindex $vss_rail 1]}] [expr {$y + 1.0}]
        via via2 [expr {$x0 + [mean $vss_rail]}] $y 0.6 1.6
    }

    # vdda strap on metal4 from the top bank rail straight across to the
    # comparator's landing, clear of the MIM capacitors and resistor columns
    lassign [turned {*}$comparator_pins(vdda)] - left - right
    set x [expr {($left + $right) / 2}]
    rect metal4 [expr {$edge - 3.6}] [expr {$strap_y - 0.5}] [expr {$x + 0.5}] [expr {$strap_y + 0.5}]
    via via3 [expr {$edge - 3.0}] $strap_y 0.6 0.6
    via metal3 $x $strap_y 0.8 0.8
    via via3 $x $strap_y 0.6 0.6
    via via2 $x $strap_y 0.6 0.6

    # comparator ports
    foreach {port net} {nbias nbias cmp_clk clk cmp out} {
        pin $port {*}[turned {*}$comparator_pins($net)]
    }
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

leg_switch
term_switch
dac
comparator
sar_core

# Magic's second GDS write in a session leaves the rpm implant out of the
# resistor cells written before, so the cells are read back between writes.
load sar_core
gds write sar_core.gds
writeall force
foreach cell {dac comparator} {
    foreach child [cellname list allcells] {
        catch {flush $child}
    }
    load $cell
    gds write $cell.gds
}
quit -noprompt
