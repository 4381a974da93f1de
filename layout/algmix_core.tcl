# ======================================================================
# algmix_core.tcl: layout of the transconductor and switching quad
# ======================================================================

drc off
snap internal

# ----------------------------------------------------------------------
# Device sizes, from the schematic netlist that LVS reads
# ----------------------------------------------------------------------

set netlist build/lvs/algmix_core.spice
if {[catch {open $netlist} channel]} {error "algmix_core: $netlist is missing; run make netlist"}
while {[gets $channel line] >= 0} {
    if {![regexp {^X(\S+)\s.*\s(sky130_fd_pr__\S+)(.*)$} $line -> name model rest]} continue
    set device($name) [dict create model $model]
    foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
        dict set device($name) [string tolower $key] $value
    }
    # res_high_po_0p35 and its kin carry their width in the model name
    if {[regexp {_(\d+)p(\d+)$} $model -> whole part]} {dict set device($name) w $whole.$part}
}
close $channel

proc size {name args} {
    global device
    if {![info exists device($name)]} {error "algmix_core: $name is not in the netlist"}
    lmap key $args {
        if {![dict exists $device($name) $key]} {error "algmix_core: $name has no $key"}
        dict get $device($name) $key
    }
}

# W, L and nf of the MOSFETs, W and L of the MIMs and RG (um)
set MCG  [size MCG  w l nf]
set MCS  [size MCS  w l nf]
set MQ   [size MQ1  w l nf]
foreach switch {MQ2 MQ3 MQ4} {
    if {[size $switch w l nf] ne $MQ} {error "algmix_core: $switch differs from MQ1, the quad is drawn alike"}
}
set CBYP [size CBYP w l]
set CC   [size CC   w l]
set CIN  [size CIN  w l]
set RG   [size RG   w l]

# quad end dummies, two fingers on vss
set MDUM [list [expr {2 * [lindex $MQ 0] / [lindex $MQ 2]}] [lindex $MQ 1] 2]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# um on the 5 nm grid
proc um {value} {return [format %.3fum [expr {round($value / 0.005) * 0.005}]]}
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc square {layer x y side} {
    set half [expr {$side / 2.}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic fills a contact area with cuts, a border in from its edge, so
# an area is sized for its cut count and a count read back from it.
#                   border  cut    space
array set cut_rule {mcon {0      0.17   0.19}
                    via1 {0.055  0.15   0.17}
                    via2 {0.04   0.2    0.2}
                    via3 {0.06   0.2    0.2}}
proc span {layer count} {
    lassign $::cut_rule($layer) border size space
    expr {2 * $border + $count * $size + ($count - 1) * $space}
}
proc cuts {layer length} {
    lassign $::cut_rule($layer) border size space
    expr {int(($length - 2 * $border + $space) / ($size + $space) + 1e-6)}
}
proc via {layer x y columns rows} {
    set half_x [expr {[span $layer $columns] / 2.}]
    set half_y [expr {[span $layer $rows] / 2.}]
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# A 0.23 gate bar or a 0.17 ring side is too thin for via1 (via.5a),
# so the via gets its own m1 pad.
proc via1_pad {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.13}] [expr {$x + 0.25}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}
# The m2 pad is 0.3 tall to keep 0.14 from a quad bar.
proc m1_to_m3 {x y} {
    via1_pad $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    square via2 $x $y 0.28
}
proc li_to_m3 {x y} {
    square mcon $x $y 0.17
    m1_to_m3 $x $y
}
proc stub {x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.}]
    rect m3 [expr {$x - $half}] [expr {min($y0, $y1) - 0.2}] [expr {$x + $half}] [expr {max($y0, $y1) + 0.2}]
}
proc track {y x0 x1 {width 0.4} {layer m2}} {
    rect $layer $x0 [expr {$y - $width / 2.}] $x1 [expr {$y + $width / 2.}]
}
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# kit device drawn once into its own cell
proc generate {cell type parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $parameters]
    load algmix_core -silent
}
proc place {cell x y {flip 0}} {
    if {$flip} {
        getcell $cell h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell child 0 0 parent [um $x] [um $y]
    }
}

# n positions at pitch step, centred on x
proc spread {x n step} {
    set positions {}
    for {set i 0} {$i < $n} {incr i} {lappend positions [expr {$x + ($i - ($n - 1) / 2.) * $step}]}
    return $positions
}

# ----------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------
# The nfet generator shares diffusion contacts between fingers at a
# 0.48 pitch, its drains being the outer set (both ends and every
# second strip). Below L 0.26 it contacts each finger at one end only,
# alternating bottom and top, 0.16 to 0.39 past the diffusion. Its tap
# ring is li only, 0.785 past the diffusion. The outer strips of a row
# go to the upper m2 bar and the inner ones to the lower bar.

set pitch 0.48
foreach fet [list $MCG $MCS $MQ] {
    if {[lindex $fet 1] + 0.29 > $pitch + 1e-9} {
        error "algmix_core: L [lindex $fet 1] widens the generator's 0.48 finger pitch"
    }
}
proc finger_width {fet} {expr {[lindex $fet 0] / double([lindex $fet 2])}}

# Each strip gets mcon and m1 only from the end at its own bar, so that
# drain and source m1 hardly run side by side.
#                    % of the strip with mcon
#                    upper  lower
array set coverage {cg    {90    40}
                    cs    {40    30}
                    quad  {48    48}
                    dummy {40    40}}
proc draw_nfet {cell fet fingers guard kind} {
    lassign $::coverage($kind) upper lower
    generate $cell sky130_fd_pr__nfet_01v8 [list w [finger_width $fet] l [lindex $fet 1] \
        nf $fingers guard $guard viagl 50 viagr 50 viadrn -$upper viasrc +$lower]
}

# Span from the middle line of the via1 on each strip, and of the m2 bar
# across them. The CG and CS bars keep 0.41 clear of the gate bars
# (Miller capacitance). The quad's via1 runs nearly the half strip for
# three cuts, but its bars keep to the outer half: bars 0.14 apart
# across the middle line added 0.4 fF between node_b and each mix line.
proc via1_span {width kind} {
    set half [expr {$width / 2.}]
    expr {$kind eq "quad" ? [list 0.07 [expr {$half - 0.03}]] : [list 0.25 [expr {$half - 0.25}]]}
}
proc bar_span {width kind} {
    set half [expr {$width / 2.}]
    expr {$kind eq "quad" ? [list 0.45 [expr {$half - 0.03}]] : [via1_span $width $kind]}
}

# A poly bar over the generator's contact heads joins the finger ends,
# and every end gets its own licon and mcon up to the m1 bar, so each
# finger is contacted at both ends.
proc gate_bar {x fingers half side} {
    global pitch
    set reach [expr {$fingers * $pitch / 2.}]
    rect poly [expr {$x - $reach + 0.075}] [expr {$side * ($half + 0.11)}] \
        [expr {$x + $reach - 0.075}] [expr {$side * ($half + 0.44)}]
    rect li [expr {$x - $reach + 0.075}] [expr {$side * ($half + 0.19)}] \
        [expr {$x + $reach - 0.075}] [expr {$side * ($half + 0.36)}]
    for {set j 0} {$j < $fingers} {incr j} {
        set finger_x [expr {$x - $reach + ($j + 0.5) * $pitch}]
        square pc   $finger_x [expr {$side * ($half + 0.275)}] 0.17
        square mcon $finger_x [expr {$side * ($half + 0.275)}] 0.17
    }
}

# Wiring inside a row centred on x: via1 on every strip, the m2 bars,
# and the gate bars at top and bottom. A dummy takes one m2 plate over
# everything. A quad strip carries a third of its unit's current, so it
# gets 0.32 of m1 and a 0.36 m2 pad.
proc row_wiring {x fingers width kind} {
    global pitch
    set half  [expr {$width / 2.}]
    set reach [expr {$fingers * $pitch / 2.}]
    lassign [via1_span $width $kind] near far
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip_x [expr {$x - $reach + $k * $pitch}]
        set side [expr {$k % 2 == 0 ? 1 : -1}]
        rect via1 [expr {$strip_x - 0.13}] [expr {$side * $near}] [expr {$strip_x + 0.13}] [expr {$side * $far}]
        if {$kind eq "quad"} {
            rect m1 [expr {$strip_x - 0.16}] [expr {-$side * 0.11}] \
                [expr {$strip_x + 0.16}] [expr {$side * ($far + 0.035)}]
            rect m2 [expr {$strip_x - 0.18}] [expr {$side * $near}] [expr {$strip_x + 0.18}] [expr {$side * $far}]
        }
    }
    foreach side {1 -1} {
        rect m1 [expr {$x - $reach + 0.095}] [expr {$side * ($half + 0.16)}] \
            [expr {$x + $reach - 0.095}] [expr {$side * ($half + 0.39)}]
        if {$kind eq "dummy"} {
            via1_pad $x [expr {$side * ($half + 0.275)}]
        } else {
            gate_bar $x $fingers $half $side
            lassign [bar_span $width $kind] bar_near bar_far
            rect m2 [expr {$x - $reach - 0.16}] [expr {$side * $bar_near}] \
                [expr {$x + $reach + 0.16}] [expr {$side * $bar_far}]
        }
    }
    if {$kind eq "dummy"} {
        rect m2 [expr {$x - $reach - 0.13}] [expr {-$half - 0.405}] [expr {$x + $reach + 0.13}] [expr {$half + 0.405}]
    }
}

# gate stub from both gate bars to an m2 line (layer m2) or an m4 strap
# (layer m4)
proc gate_stub {x width top layer} {
    set bar [expr {$width / 2. + 0.275}]
    m1_to_m3 $x $bar
    m1_to_m3 $x [expr {-$bar}]
    if {$layer eq "m2"} {
        stub $x [expr {-$bar}] $top
        square via2 $x $top 0.28
    } else {
        stub $x [expr {-$bar}] [expr {$top + 0.25}]
        via via3 $x $top 1 2
    }
}

# DC stub, 0.8 of m3, from the upper (side 1) or lower (side -1) bar to
# the track at track_y and on to end_y: two via2 columns on the bar and
# 2 x 2 cuts of the landing via. On a quad bar the stub's m2 reaches 0.2
# from the middle line for two rows of via2.
proc bar_stub {x width side track_y end_y kind {landing via2}} {
    lassign [bar_span $width $kind] near far
    if {$kind eq "quad"} {
        set near 0.2
        rect m2 [expr {$x - 0.4}] [expr {$side * $near}] [expr {$x + 0.4}] [expr {$side * $far}]
    }
    set rows [cuts via2 [expr {$far - $near - 0.09}]]
    set bar_y [expr {$side * ($far - 0.045 - [span via2 $rows] / 2.)}]
    via via2 $x $bar_y 2 $rows
    set toward [expr {$end_y > $bar_y ? 1 : -1}]
    set ends [list [expr {$bar_y - $toward * ([span via2 $rows] / 2. + 0.03)}] [expr {$end_y + $toward * 0.37}]]
    rect m3 [expr {$x - 0.4}] [tcl::mathfunc::min {*}$ends] [expr {$x + 0.4}] [tcl::mathfunc::max {*}$ends]
    if {$landing ne ""} {via $landing $x $track_y 2 2}
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
#   y 20 up      CC (rf_in | cs_gate)   CIN (rf_in | vss)   CBYP (vb_cg | vss)
#   y 11 to 17   m4 over the quad: vb_cg, cs_gate
#   y 2 to 11    m2 over the quad: mix_p mix_n vss lo_p lo_n vss;
#                m4 vb_cg over the CG; m2 vss and m4 cs_gate over the CS
#   y 0          CG | quad: dummy D A B C C B A D dummy | CS | RG
#   y -3 to -10  under the rows: node_b (m4), node_a (m2), vss (m2)
#
# Over the quad each pair of lines (mix, lo) lies between vss lines, and
# every stub of a pair runs to the far line of the pair, so both lines of
# a pair see the same wiring. The MIM row starts 3 above the upper strap
# so that the via3 of the CBYP tab keeps 1.34 from each capm (capm.11).

load algmix_core -silent
set quad_finger    [finger_width $MQ]
set ring_y         [expr {$quad_finger / 2. + 0.87}]
set ring_contact_y [expr {$ring_y - 0.085}]

#                                over the quad
set over_quad(mix_p)   [expr {$ring_y + 1.6}]
set over_quad(mix_n)   [expr {$ring_y + 4.2}]
set over_quad(vss1)    [expr {$ring_y + 6.0}]
set over_quad(lo_p)    [expr {$ring_y + 6.8}]
set over_quad(lo_n)    [expr {$ring_y + 7.6}]
set over_quad(vss2)    [expr {$ring_y + 8.4}]
set over_quad(vb_cg)   [expr {$ring_y + 10.6}]
set over_quad(cs_gate) [expr {$ring_y + 13.9}]
#                                over the CG and the CS
set over_rows(vb_cg)   [expr {$ring_y + 1.6}]
set over_rows(vss)     [expr {$ring_y + 1.8}]
set over_rows(cs_gate) [expr {$ring_y + 5.4}]
#                                under the rows
set under_rows(node_b) [expr {-$ring_y - 1.6}]
set under_rows(node_a) [expr {$under_rows(node_b) - 3.6}]
set under_rows(vss)    [expr {$under_rows(node_a) - 2.1}]

# node_b carries the whole CS current, so it runs on m4, which takes 2.4
# times the current of m2 for its width and adds less capacitance.
array set landing {node_b via3  node_a via2}

set mim_bottom [expr {$over_quad(cs_gate) + 1.5 + 3.0}]
set mix_top    [expr {$over_quad(mix_n) + 0.6}]

set cg_fingers    [lindex $MCG 2]
set cs_fingers    [lindex $MCS 2]
set unit_fingers  [expr {[lindex $MQ 2] / 2}]
set dummy_fingers [lindex $MDUM 2]
# outer strip to outer strip between quad units, room for a tap tie
set unit_gap 1.0

# rings 0.6 apart
set cg_x        [expr {$cg_fingers * $pitch / 2. + 0.655}]
set quad_length [expr {(8 * $unit_fingers + 2 * $dummy_fingers) * $pitch + 9 * $unit_gap}]
set quad_x      [expr {2 * $cg_x + 0.6 + $quad_length / 2. + 0.655}]
set quad_right  [expr {$quad_x + $quad_length / 2. + 0.655}]
set cs_x        [expr {$quad_right + 0.6 + $cs_fingers * $pitch / 2. + 0.655}]
set cs_right    [expr {$cs_x + $cs_fingers * $pitch / 2. + 0.655}]
set rg_x        [expr {$cs_right + 0.6 + 0.825}]
set core_right  [expr {$rg_x + 0.825}]

# ----------------------------------------------------------------------
# CG: source up into CC's bottom plate, drain down to node_a, both at
# every column; gates up to the vb_cg strap between columns
# ----------------------------------------------------------------------

set cg_width [finger_width $MCG]
draw_nfet algmix_core_mcg $MCG $cg_fingers 1 cg
place algmix_core_mcg $cg_x 0
row_wiring $cg_x $cg_fingers $cg_width cg
set cg_columns [spread $cg_x [expr {int($cg_fingers * $pitch / 2.4)}] 2.4]
foreach x $cg_columns {
    bar_stub $x $cg_width 1 [expr {$mim_bottom + 0.5}] [expr {$mim_bottom + 0.5}] cg {}
    bar_stub $x $cg_width -1 $under_rows(node_a) $under_rows(node_a) cg $landing(node_a)
}
set cg_gates [spread $cg_x [expr {[llength $cg_columns] - 1}] 2.4]
foreach x $cg_gates {gate_stub $x $cg_width $over_rows(vb_cg) m4}

# ----------------------------------------------------------------------
# Quad: units interleaved D A B C | C B A D, the right half mirrored, so
# both LO phases, both pairs and both outputs share one centroid. Each
# unit has its gate stub in the middle and a drain and a source stub on
# either side, so every lo line runs beside its own unit's mix line.
# ----------------------------------------------------------------------

#                    drain  gate  source
array set unit_nets {
    A {mix_p lo_p node_a}
    B {mix_n lo_n node_a}
    C {mix_n lo_p node_b}
    D {mix_p lo_n node_b}
}
draw_nfet algmix_core_mq $MQ $unit_fingers 0 quad
draw_nfet algmix_core_mdum $MDUM $dummy_fingers 0 dummy
set x [expr {$quad_x - $quad_length / 2.}]
set quad_units {}
set unit_gaps  {}
set stub_ends  {}
set dummy_x    {}
foreach unit {DUM D A B C C B A D DUM} index {0 1 2 3 4 5 6 7 8 9} {
    set fingers [expr {$unit eq "DUM" ? $dummy_fingers : $unit_fingers}]
    set x [expr {$x + $fingers * $pitch / 2.}]
    set flip [expr {$index >= 5}]
    if {$unit eq "DUM"} {
        place algmix_core_mdum $x 0 $flip
        row_wiring $x $fingers $quad_finger dummy
        square via2 $x 0 0.28
        stub $x $under_rows(vss) $over_quad(vss2)
        foreach y [list $under_rows(vss) $over_quad(vss1) $over_quad(vss2)] {square via2 $x $y 0.28}
        lappend dummy_x $x
    } else {
        place algmix_core_mq $x 0 $flip
        row_wiring $x $fingers $quad_finger quad
        lassign $unit_nets($unit) drain gate source
        foreach offset {-0.9 0.9} {
            set stub_x [expr {$x + $offset}]
            bar_stub $stub_x $quad_finger 1 $over_quad($drain) $mix_top quad
            bar_stub $stub_x $quad_finger -1 $under_rows($source) $under_rows($source) quad $landing($source)
        }
        gate_stub $x $quad_finger $over_quad($gate) m2
        stub $x $over_quad($gate) $over_quad(lo_n)
        lappend quad_units $x $unit
        lappend stub_ends [expr {$x - 1.3}] [expr {$x + 1.3}]
    }
    set x [expr {$x + $fingers * $pitch / 2. + $unit_gap}]
    lappend unit_gaps [expr {$x - $unit_gap / 2.}]
}
set unit_gaps [lrange $unit_gaps 0 end-1]

# tap ring round the row, by the generator's own ring procedure
load algmix_core_qring -silent
box values 0 0 0 0
sky130::guard_ring [expr {$quad_length + 1.14}] [expr {$quad_finger + 1.57}] [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub viagl 50 viagr 50}]
load algmix_core -silent
place algmix_core_qring $quad_x 0

# ----------------------------------------------------------------------
# CS: source up to the vss strap over the row at every column, drain
# down to node_b at every second column, which keeps node_b's wiring
# small; gates up to the cs_gate strap between columns
# ----------------------------------------------------------------------

set cs_width [finger_width $MCS]
draw_nfet algmix_core_mcs $MCS $cs_fingers 1 cs
place algmix_core_mcs $cs_x 0
row_wiring $cs_x $cs_fingers $cs_width cs
set cs_columns [spread $cs_x [expr {int($cs_fingers * $pitch / 2.4)}] 2.4]
set cs_drains {}
foreach {x drain_x} $cs_columns {
    bar_stub $x       $cs_width 1 $over_rows(vss) $over_rows(vss) cs
    bar_stub $drain_x $cs_width 1 $over_rows(vss) $over_rows(vss) cs
    bar_stub $drain_x $cs_width -1 $under_rows(node_b) $under_rows(node_b) cs $landing(node_b)
    lappend cs_drains $drain_x
}
set cs_gates [spread $cs_x [expr {[llength $cs_columns] / 2}] 4.8]
foreach x $cs_gates {gate_stub $x $cs_width $over_rows(cs_gate) m4}

# ----------------------------------------------------------------------
# RG, upright: top end on cs_gate, bottom end is vb_cs
# ----------------------------------------------------------------------

generate algmix_core_rg sky130_fd_pr__res_high_po_0p35 \
    [list w [lindex $RG 0] l [lindex $RG 1] viagl 50]
place algmix_core_rg $rg_x 0
# middle of the top contact
set rg_contact [expr {[lindex $RG 1] / 2. + 1.0}]
m1_to_m3 $rg_x $rg_contact
stub $rg_x $rg_contact $over_rows(cs_gate)
via via3 $rg_x $over_rows(cs_gate) 1 1
rect m1 [expr {$rg_x - 0.125}] [expr {-$rg_contact - 0.5}] [expr {$rg_x + 0.125}] [expr {-$rg_contact + 0.5}]

# ----------------------------------------------------------------------
# MIMs: CC over CG, then CIN and CBYP, 1.5 apart (capm.11)
# ----------------------------------------------------------------------

foreach cap {CC CIN CBYP} {
    lassign [set $cap] cap_width cap_length
    generate algmix_core_[string tolower $cap] sky130_fd_pr__cap_mim_m3_1 [list w $cap_width l $cap_length]
    set mim_width($cap) [expr {$cap_width + 1.86}]
    set mim_y($cap)     [expr {$mim_bottom + $cap_length / 2. + 0.2}]
}
# CIN keeps the slot of a 10 um plate, so that CBYP's plate still lands
# on the vss stubs beside the pin and clears the cs_gate drop.
set cin_slot    [expr {max($mim_width(CIN), 11.86)}]
set mim_x(CC)   [expr {$mim_width(CC) / 2.}]
set mim_x(CIN)  [expr {$mim_width(CC) + 1.5 + $mim_width(CIN) / 2.}]
set mim_x(CBYP) [expr {$mim_width(CC) + 1.5 + $cin_slot + 1.5 + $mim_width(CBYP) / 2.}]
foreach cap {CC CIN CBYP} {place algmix_core_[string tolower $cap] $mim_x($cap) $mim_y($cap)}

# CIN's top plate (rf_in) to CC's bottom-plate m4 strip
rect m4 [expr {$mim_x(CC) + [lindex $CC 0] / 2. + 0.43}] [expr {$mim_bottom + 1}] \
    [expr {$mim_x(CIN) - [lindex $CIN 0] / 2. - 0.3}] [expr {$mim_bottom + 9}]

# top-plate tabs: CC down onto the cs_gate strap, CBYP down to m3
# under the cs_gate strap and up again onto the vb_cg strap
set cc_tab_x   [expr {$mim_x(CC) + [lindex $CC 0] / 2. - 2.5}]
set cbyp_tab_x [expr {$mim_x(CBYP) - $mim_width(CBYP) / 2. + 2.5}]
set cbyp_tab_y [expr {$over_quad(cs_gate) + 2.5}]
rect m4 [expr {$cc_tab_x - 1.5}] [expr {$over_quad(cs_gate) - 1.0}] [expr {$cc_tab_x + 1.5}] [expr {$mim_bottom + 1.0}]
rect m4 [expr {$cbyp_tab_x - 1.0}] [expr {$cbyp_tab_y - 0.5}] [expr {$cbyp_tab_x + 1.0}] [expr {$mim_bottom + 1.0}]
via via3 $cbyp_tab_x $cbyp_tab_y 4 2
rect m3 [expr {$cbyp_tab_x - 0.9}] [expr {$over_quad(vb_cg) - 0.5}] \
    [expr {$cbyp_tab_x + 0.9}] [expr {$cbyp_tab_y + 0.5}]
via via3 $cbyp_tab_x $over_quad(vb_cg) 4 2

# vss up into the bottom plates. CBYP's plate is the CG gate's AC
# ground and CIN's the input's, so both reach the vss strap only beside
# the pin, where no CS current flows under them. CIN's plate joins
# CBYP's, and the quad's upper vss line joins CIN's.
set vss_pin_x [expr {$cs_x - 2.4}]
foreach x [list [expr {$vss_pin_x - 1.2}] [expr {$vss_pin_x + 1.2}]] {
    rect m3 [expr {$x - 0.4}] $over_rows(vss) [expr {$x + 0.4}] [expr {$mim_bottom + 0.7}]
}
rect m3 [expr {$mim_x(CIN) + $mim_width(CIN) / 2. - 1.0}] [expr {$mim_bottom - 0.6}] \
    [expr {$mim_x(CBYP) - $mim_width(CBYP) / 2. + 0.8}] [expr {$mim_bottom + 0.1}]
foreach x [spread $mim_x(CIN) 5 1.6] {
    square via2 $x $over_quad(vss2) 0.28
    stub $x $over_quad(vss2) [expr {$mim_bottom + 0.5}]
}

# ----------------------------------------------------------------------
# Tracks, straps, ring ties and vss
# ----------------------------------------------------------------------

# quad lines over the quad's own stubs; vss lines to the dummies
set quad_start [tcl::mathfunc::min {*}$stub_ends]
set quad_end   [tcl::mathfunc::max {*}$stub_ends]
foreach line {mix_p mix_n} {track $over_quad($line) [expr {$quad_start - 0.8}] [expr {$quad_end + 0.8}] 2.0}
foreach line {lo_p lo_n}   {track $over_quad($line) [expr {$quad_start - 0.8}] [expr {$quad_end + 0.8}] 0.6}
foreach line {vss1 vss2} {
    track $over_quad($line) [expr {[lindex $dummy_x 0] - 0.3}] [expr {[lindex $dummy_x 1] + 0.3}]
}

# vb_cg strap, climbing over the quad lines between the CG and quad rings
set vb_cg_climb_x [expr {2 * $cg_x + 0.3}]
track $over_rows(vb_cg) [expr {[lindex $cg_gates 0] - 1.0}] [expr {$vb_cg_climb_x + 1.0}] 2.0 m4
rect m4 [expr {$vb_cg_climb_x - 1.0}] $over_rows(vb_cg) [expr {$vb_cg_climb_x + 1.0}] $over_quad(vb_cg)
track $over_quad(vb_cg) [expr {$vb_cg_climb_x - 1.0}] [expr {$cbyp_tab_x + 1.0}] 2.0 m4

# cs_gate strap, one m4 shape from CC's tab to the CS gates. It drops
# beside CBYP's tab, past the end of the vb_cg strap, because a via3
# step under vb_cg put 2 ohm in series with the CS gates.
set cs_gate_drop_x [expr {$cbyp_tab_x + 2.9}]
track $over_quad(cs_gate) [expr {$cc_tab_x - 1.5}] [expr {$cs_gate_drop_x + 1.5}] 3.0 m4
rect m4 [expr {$cs_gate_drop_x - 1.5}] [expr {$over_rows(cs_gate) - 1.0}] \
    [expr {$cs_gate_drop_x + 1.5}] [expr {$over_quad(cs_gate) + 1.5}]
rect m4 [expr {[lindex $cs_gates 0] - 0.7}] [expr {$over_rows(cs_gate) - 1.0}] \
    [expr {$rg_x + 1.0}] [expr {$over_rows(cs_gate) + 3.0}]

# node tracks under the rows, vss over the CS and under everything
set node_a_pin_x [expr {2 * $cg_x + 0.3}]
set node_b_pin_x [expr {($quad_right + [lindex $cs_columns 0]) / 2.}]
track $under_rows(node_b) $quad_start [expr {[lindex $cs_columns end] + 0.4}] 1.4 m4
track $under_rows(node_a) [expr {[lindex $cg_columns 0] - 0.4}] $quad_end 2.0
track $over_rows(vss) [expr {$quad_right + 0.6}] $core_right 2.4
track $under_rows(vss) 0 $core_right 1.0

# ring bottoms down to vss: the CG's ends, the quad's ends
foreach x [list 0.455 [expr {2 * $cg_x - 0.455}] [lindex $unit_gaps 0] [lindex $unit_gaps end]] {
    li_to_m3 $x [expr {-$ring_contact_y}]
    stub $x [expr {-$ring_contact_y}] $under_rows(vss)
    square via2 $x $under_rows(vss) 0.28
}
# neighbouring rings joined on m1
foreach x [list [expr {2 * $cg_x}] $quad_right $cs_right] {
    rect m1 [expr {$x - 0.17}] -0.5 [expr {$x + 0.77}] 0.5
}

# ----------------------------------------------------------------------
# Ports, on metal in the top cell
# ----------------------------------------------------------------------

pin rf_in  m3 [lindex $cg_columns [expr {[llength $cg_columns] / 2}]] [expr {$mim_bottom + 0.5}]
pin vb_cg  m4 [expr {[lindex $cg_gates 0] - 0.5}] $over_rows(vb_cg)
pin vb_cs  m1 $rg_x [expr {-$rg_contact}]
pin lo_p   m2 [expr {$quad_start - 0.4}] $over_quad(lo_p)
pin lo_n   m2 [expr {$quad_start - 0.4}] $over_quad(lo_n)
pin mix_p  m2 [expr {$quad_end + 0.4}] $over_quad(mix_p)
pin mix_n  m2 [expr {$quad_end + 0.4}] $over_quad(mix_n)
pin node_a m2 $node_a_pin_x $under_rows(node_a)
pin node_b m4 $node_b_pin_x $under_rows(node_b)
pin vss    m2 $vss_pin_x $over_rows(vss)

# ----------------------------------------------------------------------
# DC paths, measured on the drawn cell
# ----------------------------------------------------------------------
# Each element of a DC path is read back from the cell: the narrowest
# width of its metal, sampled at every grid step along it, or the cuts
# that the cut rule puts in its contact area. Sites are the elements
# that share the path's current, so one carries at most 1/sites of it.
# A strip between two fingers carries both, which gives a row of n
# fingers n/2 strip sites. The log's table feeds the datasheet's
# current density table.

select top cell
expand

# bounding box of the layer inside a window, or {} if there is none
proc extent {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select clear
    select area $layer
    set found [select bbox]
    if {$found eq {0 0 1 1}} {return {}}
    lmap value $found {magic::i2u $value}
}

# Narrowest width of the layer across a window, sampled along axis in
# grid steps. A shape wider than the window reads as the window.
proc narrowest {layer axis x0 y0 x1 y1} {
    lassign [lmap value [list $x0 $y0 $x1 $y1] {expr {int(round($value / 0.005))}}] left bottom right top
    lassign [expr {$axis eq "y" ? [list $bottom $top] : [list $left $right]}] from to
    set least 1e9
    for {set at $from} {$at < $to} {incr at} {
        if {$axis eq "y"} {
            box values $left $at $right [expr {$at + 1}]
        } else {
            box values $at $bottom [expr {$at + 1}] $top
        }
        select clear
        select area $layer
        set found [select bbox]
        if {$found eq {0 0 1 1}} {
            error "algmix_core: $layer breaks at [expr {$at * 0.005}] um between $x0 $y0 $x1 $y1"
        }
        lassign $found found_left found_bottom found_right found_top
        set width [expr {$axis eq "y" ? $found_right - $found_left : $found_top - $found_bottom}]
        set least [expr {min($least, $width)}]
    }
    expr {$least * 0.005}
}

# cuts of the one contact area inside a window
proc cut_count {layer x0 y0 x1 y1} {
    set found [extent $layer $x0 $y0 $x1 $y1]
    if {$found eq {}} {error "algmix_core: no $layer between $x0 $y0 $x1 $y1"}
    lassign $found left bottom right top
    expr {[cuts $layer [expr {$right - $left}]] * [cuts $layer [expr {$top - $bottom}]]}
}

# the narrowest or fewest of each element of a path
set table_paths {}
proc record {path element layer value sites} {
    global table table_paths table_keys
    set key [list $element $layer]
    if {$path ni $table_paths} {
        lappend table_paths $path
        set table_keys($path) {}
    }
    if {[info exists table($path,$key)]} {
        set value [expr {min($value, [lindex $table($path,$key) 0])}]
    } else {
        lappend table_keys($path) $key
    }
    set table($path,$key) [list $value $sites]
}

# strips on one side of a row: mcon, via1 and the m1 between them, and
# on the quad the m2 pad from via1 to the bar
proc measure_strips {path x fingers width side kind} {
    global pitch
    set reach [expr {$fingers * $pitch / 2.}]
    set half  [expr {$width / 2.}]
    set sites [expr {$fingers / 2.}]
    lassign [bar_span $width $kind] bar_near
    for {set k [expr {$side == 1 ? 0 : 1}]} {$k <= $fingers} {incr k 2} {
        set x0 [expr {$x - $reach + $k * $pitch - 0.23}]
        set x1 [expr {$x0 + 0.46}]
        set contacts [extent mcon $x0 -$half $x1 $half]
        set vias     [extent via1 $x0 -$half $x1 $half]
        record $path strip mcon [cut_count mcon $x0 -$half $x1 $half] $sites
        record $path strip via1 [cut_count via1 $x0 -$half $x1 $half] $sites
        set low  [expr {min([lindex $contacts 1], [lindex $vias 1])}]
        set high [expr {max([lindex $contacts 3], [lindex $vias 3])}]
        record $path strip m1 [narrowest allm1 y $x0 $low $x1 $high] $sites
        if {$kind eq "quad"} {
            set via_end [lindex $vias [expr {$side == 1 ? 1 : 3}]]
            lassign [lsort -real [list $via_end [expr {$side * $bar_near}]]] low high
            record $path "strip pad" m2 [narrowest allm2 y $x0 $low $x1 $high] $sites
        }
    }
}

# Sites of a bar: its current over that of its busiest section. Each
# strip feeds its nearest stub, one midway feeds both, and an end strip
# carries one finger.
proc bar_sites {x fingers side stubs} {
    global pitch
    set reach [expr {$fingers * $pitch / 2.}]
    set busiest 0
    foreach stub $stubs {
        foreach direction {-1 1} {
            set load 0
            for {set k [expr {$side == 1 ? 0 : 1}]} {$k <= $fingers} {incr k 2} {
                set strip_x [expr {$x - $reach + $k * $pitch}]
                set offset  [expr {($strip_x - $stub) * $direction}]
                set nearest [tcl::mathfunc::min {*}[lmap other $stubs {expr {abs($strip_x - $other)}}]]
                if {$offset < -1e-6 || $offset > $nearest + 1e-6} continue
                set sharing 0
                foreach other $stubs {
                    if {abs(abs($strip_x - $other) - $nearest) < 1e-6} {incr sharing}
                }
                if {$offset < 1e-6} {set sharing [expr {2 * $sharing}]}
                set load [expr {$load + ($k == 0 || $k == $fingers ? 1. : 2.) / $sharing}]
            }
            set busiest [expr {max($busiest, $load)}]
        }
    }
    expr {$fingers / $busiest}
}

# m2 bar on one side, from its first strip to its last
proc measure_bar {path x fingers width side stubs} {
    global pitch
    set reach [expr {$fingers * $pitch / 2.}]
    lassign [lsort -real [list [expr {$side * 0.01}] [expr {$side * ($width / 2. + 0.1)}]]] y0 y1
    set first [expr {$x - $reach + ($side == 1 ? 0 : $pitch)}]
    set last  [expr {$x + $reach - ($side == 1 ? 0 : $pitch)}]
    record $path bar m2 [narrowest allm2 x $first $y0 $last $y1] [bar_sites $x $fingers $side $stubs]
}

# DC stub: via2 on the bar, m3 to the landing via on the track at end_y
# or, with no landing, to a plate's edge at end_y
proc measure_stub {path x width side end_y landing sites} {
    lassign [lsort -real [list [expr {$side * 0.01}] [expr {$side * ($width / 2. + 0.1)}]]] y0 y1
    set x0 [expr {$x - 0.55}]
    set x1 [expr {$x + 0.55}]
    set on_bar [extent via2 $x0 $y0 $x1 $y1]
    record $path "stub on bar" via2 [cut_count via2 $x0 $y0 $x1 $y1] $sites
    set end $end_y
    if {$landing ne ""} {
        set low  [expr {$end_y - 0.6}]
        set high [expr {$end_y + 0.6}]
        set landed [extent $landing $x0 $low $x1 $high]
        record $path "stub landing" $landing [cut_count $landing $x0 $low $x1 $high] $sites
        set end [lindex $landed [expr {$side == 1 ? 3 : 1}]]
    }
    set start [lindex $on_bar [expr {$side == 1 ? 1 : 3}]]
    lassign [lsort -real [list $start $end]] low high
    record $path stub m3 [narrowest allm3 y $x0 $low $x1 $high] $sites
}

# a track or line from x0 to x1, which carries the whole path
proc measure_track {path element layer y room x0 x1} {
    lassign [lsort -real [list $x0 $x1]] from to
    set found [narrowest all$layer x $from [expr {$y - $room}] $to [expr {$y + $room}]]
    record $path $element $layer $found 1
}

# CG
set plate [extent allm3 [expr {$mim_x(CC) - 0.5}] [expr {$mim_bottom - 3}] \
    [expr {$mim_x(CC) + 0.5}] [expr {$mim_bottom + 3}]]
measure_strips rf_in_cg $cg_x $cg_fingers $cg_width 1 cg
measure_bar    rf_in_cg $cg_x $cg_fingers $cg_width 1 $cg_columns
foreach x $cg_columns {measure_stub rf_in_cg $x $cg_width 1 [lindex $plate 1] {} [llength $cg_columns]}
measure_strips node_a_cg $cg_x $cg_fingers $cg_width -1 cg
measure_bar    node_a_cg $cg_x $cg_fingers $cg_width -1 $cg_columns
foreach x $cg_columns {
    measure_stub node_a_cg $x $cg_width -1 $under_rows(node_a) $landing(node_a) [llength $cg_columns]
}
measure_track node_a_cg track m2 $under_rows(node_a) 1.3 [lindex $cg_columns 0] $node_a_pin_x

# quad
foreach {unit_x unit} $quad_units {
    lassign $unit_nets($unit) drain gate source
    set stubs [list [expr {$unit_x - 0.9}] [expr {$unit_x + 0.9}]]
    foreach side {1 -1} {
        measure_strips quad_unit $unit_x $unit_fingers $quad_finger $side quad
        measure_bar    quad_unit $unit_x $unit_fingers $quad_finger $side $stubs
    }
    foreach stub_x $stubs {
        measure_stub quad_unit $stub_x $quad_finger 1 $over_quad($drain) via2 2
        measure_stub quad_unit $stub_x $quad_finger -1 $under_rows($source) $landing($source) 2
    }
}
foreach line {mix_p mix_n} {
    measure_track $line line m2 $over_quad($line) 1.2 $quad_start [expr {$quad_end + 0.4}]
}
measure_track node_a_quad track m2 $under_rows(node_a) 1.3 $node_a_pin_x $quad_end
measure_track node_b_quad track m4 $under_rows(node_b) 1.0 $quad_start $node_b_pin_x

# CS; the vss strap on the pin's busier side
measure_strips vss_cs $cs_x $cs_fingers $cs_width 1 cs
measure_bar    vss_cs $cs_x $cs_fingers $cs_width 1 $cs_columns
foreach x $cs_columns {measure_stub vss_cs $x $cs_width 1 $over_rows(vss) via2 [llength $cs_columns]}
set left 0
foreach x $cs_columns {if {$x < $vss_pin_x} {incr left}}
set strap_sites [expr {[llength $cs_columns] / double(max($left, [llength $cs_columns] - $left))}]
foreach end [list [lindex $cs_columns 0] [lindex $cs_columns end]] {
    lassign [lsort -real [list $vss_pin_x $end]] from to
    set found [narrowest allm2 x $from [expr {$over_rows(vss) - 1.4}] $to [expr {$over_rows(vss) + 1.4}]]
    record vss_cs strap m2 $found $strap_sites
}
measure_strips node_b_cs $cs_x $cs_fingers $cs_width -1 cs
measure_bar    node_b_cs $cs_x $cs_fingers $cs_width -1 $cs_drains
foreach x $cs_drains {
    measure_stub node_b_cs $x $cs_width -1 $under_rows(node_b) $landing(node_b) [llength $cs_drains]
}
measure_track node_b_cs track m4 $under_rows(node_b) 1.0 $node_b_pin_x [lindex $cs_drains end]

puts [format "dc  %-12s %-13s %-5s %-10s %s" path element layer narrowest sites]
foreach path $table_paths {
    foreach key $table_keys($path) {
        lassign $key element layer
        lassign $table($path,$key) value sites
        if {[string match {m[1-4]} $layer]} {
            set shown [format "%.3f um" $value]
        } else {
            set shown [format "%d cut%s" $value [expr {$value == 1 ? "" : "s"}]]
        }
        puts [format "dc  %-12s %-13s %-5s %-10s %.4g" $path $element $layer $shown $sites]
    }
}

select top cell
set bounds [sky130::getbox]
puts [format "algmix_core: %.2f x %.2f um" \
    [expr {[lindex $bounds 2] - [lindex $bounds 0]}] [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
gds write build/layout/algmix_core.gds
quit -noprompt
