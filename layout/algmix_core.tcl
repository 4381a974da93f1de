# ======================================================================
# algmix_core.tcl: layout of the transconductor and switching quad
# ======================================================================
# Run by `make layout` (Magic in batch, from the project's root); writes
# build/layout/algmix_core.gds and, into its log, the drawn widths and
# cut counts of every DC path. Every device comes from the kit's own
# generators in sky130A.tcl; this script only places them and draws
# straight wires: m2 across, m3 up and down, m4 straps and MIM plates.
#
#   y 20 up      CC (rf_in | cs_gate)   CIN (rf_in | vss)   CBYP (vb_cg | vss)
#   y 11 to 16   m4 over the quad: vb_cg, cs_gate
#   y 2 to 11    m2 over the quad: mix_p mix_n vss lo_p lo_n vss;
#                m4 vb_cg over the CG; m2 vss and m4 cs_gate over the CS
#   y 0          CG | quad: dummy D A B C C B A D dummy | CS | RG
#   y -2 to -10  m2 under the rows: node_b node_a vss

drc off
snap internal

# ----------------------------------------------------------------------
# Device sizes, from the schematic netlist that LVS reads
# ----------------------------------------------------------------------

set netlist build/lvs/algmix_core.spice
if {[catch {open $netlist} chan]} {error "algmix_core: $netlist is missing; run make netlist"}
while {[gets $chan line] >= 0} {
    if {![regexp {^X(\S+)\s.*\s(sky130_fd_pr__\S+)(.*)$} $line -> name model rest]} continue
    set dev($name) [dict create model $model]
    foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
        dict set dev($name) [string tolower $key] $value
    }
    # res_high_po_0p35 and its kin carry their width in the model name
    if {[regexp {_(\d+)p(\d+)$} $model -> whole part]} {dict set dev($name) w $whole.$part}
}
close $chan

proc size {name args} {
    global dev
    if {![info exists dev($name)]} {error "algmix_core: $name is not in the netlist"}
    lmap key $args {
        if {![dict exists $dev($name) $key]} {error "algmix_core: $name has no $key"}
        dict get $dev($name) $key
    }
}
# W, L and nf (um) of each MOSFET, W and L of the MIMs and RG
set MCG  [size MCG  w l nf]
set MCS  [size MCS  w l nf]
set MQ   [size MQ1  w l nf]   ;# each of MQ1 to MQ4, in two units
foreach q {MQ2 MQ3 MQ4} {
    if {[size $q w l nf] ne $MQ} {error "algmix_core: $q differs from MQ1, the quad is drawn alike"}
}
set MDUM [list [expr {2 * [lindex $MQ 0] / [lindex $MQ 2]}] [lindex $MQ 1] 2] ;# end dummies, on vss
set CBYP [size CBYP w l]
set CC   [size CC   w l]
set CIN  [size CIN  w l]
set RG   [size RG   w l]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# on the 5 nm grid, in um
proc um {v} {return [format %.3fum [expr {round($v / 0.005) * 0.005}]]}
proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc sq {layer x y a} {rect $layer [expr {$x-$a/2.}] [expr {$y-$a/2.}] [expr {$x+$a/2.}] [expr {$y+$a/2.}]}

# Cut arrays: Magic fills a contact area with cuts of the given size and
# space, a border in from its edge, so the area is sized for nx by ny
#              border cut   space
array set cut {mcon {0     0.17  0.19}
               via1 {0.055 0.15  0.17}
               via2 {0.04  0.2   0.2}
               via3 {0.06  0.2   0.2}}
proc span {layer n} {
    lassign $::cut($layer) border size space
    expr {2 * $border + $n * $size + ($n - 1) * $space}
}
proc cuts {layer length} {
    lassign $::cut($layer) border size space
    expr {int(($length - 2 * $border + $space) / ($size + $space) + 1e-6)}
}
proc via {layer x y nx ny} {
    set a [span $layer $nx]; set b [span $layer $ny]
    rect $layer [expr {$x-$a/2.}] [expr {$y-$b/2.}] [expr {$x+$a/2.}] [expr {$y+$b/2.}]
}

# DC path record: the narrowest width of each metal, the fewest cuts at
# one site of each cut layer, and how many such sites share the current
proc note {path layer value {sites ""}} {
    global paths count
    if {[dict exists $paths $path $layer]} {set value [expr {min($value, [dict get $paths $path $layer])}]}
    dict set paths $path $layer $value
    if {$sites ne ""} {set count($path,$layer) $sites}
}
set paths [dict create]

# via1 with an m1 pad: a 0.23 gate bar or a 0.17 ring is too thin (via.5a)
proc v1 {x y} {
    rect m1 [expr {$x-0.25}] [expr {$y-0.13}] [expr {$x+0.25}] [expr {$y+0.13}]
    sq via1 $x $y 0.26
}
# m1 up to m3 at a point (gate bar); from li up (tap ring). The m2 pad
# is 0.3 tall so that it keeps 0.14 from a quad bar.
proc up13 {x y} {
    v1 $x $y
    rect m2 [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
    sq via2 $x $y 0.28
}
proc tap13 {x y} {sq mcon $x $y 0.17; up13 $x $y}
# m3 stub of width w from y0 to y1
proc stub {x y0 y1 {w 0.4}} {
    rect m3 [expr {$x-$w/2.}] [expr {min($y0,$y1)-0.2}] [expr {$x+$w/2.}] [expr {max($y0,$y1)+0.2}]
}
proc track {y x0 x1 {w 0.4} {layer m2}} {rect $layer $x0 [expr {$y-$w/2.}] $x1 [expr {$y+$w/2.}]}
proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# a kit device drawn once into its own cell by its generator
proc gen {cell type params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    load algmix_core -silent
}
proc put {cell x y {flip 0}} {
    if {$flip} {getcell $cell h child 0 0 parent [um $x] [um $y]} \
    else       {getcell $cell child 0 0 parent [um $x] [um $y]}
}

# ----------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------
# The nfet generator at L 0.15 shares diffusion contacts between
# fingers at a 0.48 pitch, the outer set (both ends and every second
# strip) being its drains; gate contacts alternate bottom (even fingers)
# and top, 0.16 to 0.39 past the diffusion. Its tap ring is li only,
# 0.57 past the end strips and 0.785 past the diffusion, with m1 on the
# sides for the ties between rings. The outer strips of every row go to
# the upper m2 bar and the inner ones to the lower bar. A drain strip
# gets m1 and mcon on the half towards its own bar only, which halves
# the drain-source wiring capacitance of a row (33 to 17 fF on the CS);
# the CG sources are contacted along the whole strip, which takes the
# li out of the input's resistance.
set p 0.48
foreach device [list $MCG $MCS $MQ] {
    if {[lindex $device 1] + 0.29 > $p + 1e-9} {error "algmix_core: L [lindex $device 1] widens the generator's 0.48 finger pitch"}
}
proc wf {dev} {expr {[lindex $dev 0] / double([lindex $dev 2])}}
#                 upper  lower (% of the strip with mcon)
array set cover {cg    {90   40}
                 cs    {40   40}
                 quad  {48   48}
                 dummy {40   40}}
proc fetgen {cell dev nf guard kind} {
    lassign $::cover($kind) up down
    gen $cell sky130_fd_pr__nfet_01v8 [list w [wf $dev] l [lindex $dev 1] \
        nf $nf guard $guard viagl 50 viagr 50 viadrn -$up viasrc $down]
}
# Spans from the row's middle line, in um, of the via1 on each strip and
# of the m2 bar across them: 0.25 to w/2-0.25 keeps the CG and CS bars
# 0.41 clear of the gate bars (less Miller capacitance). A held quad
# unit carries its node's whole current, so its via1 span nearly the
# half strip for three mcon and three via1 cuts a strip, while its bars
# keep to the outer half: bars 0.14 apart across the middle line added
# 0.4 fF between node_b and each mix line.
proc bars {w kind} {
    set h [expr {$w / 2.}]
    expr {$kind eq "quad" ? [list 0.07 [expr {$h - 0.03}]] : [list 0.25 [expr {$h - 0.25}]]}
}
proc barspan {w kind} {
    set h [expr {$w / 2.}]
    expr {$kind eq "quad" ? [list 0.45 [expr {$h - 0.03}]] : [bars $w $kind]}
}
# CG and CS gates, contacted at both ends: a poly bar over the
# generator's contact heads joins every finger end, and each end gets
# its own licon and mcon up to the m1 bar. Each finger then sees about
# 130 ohm in place of 590 ohm with one end contacted.
proc gatebar {x nf h s} {
    global p
    set e [expr {$nf * $p / 2.}]
    rect poly [expr {$x-$e+0.075}] [expr {$s*($h+0.11)}] [expr {$x+$e-0.075}] [expr {$s*($h+0.44)}]
    rect li   [expr {$x-$e+0.075}] [expr {$s*($h+0.19)}] [expr {$x+$e-0.075}] [expr {$s*($h+0.36)}]
    for {set j 0} {$j < $nf} {incr j} {
        set xf [expr {$x - $e + ($j + 0.5) * $p}]
        sq pc   $xf [expr {$s*($h+0.275)}] 0.17
        sq mcon $xf [expr {$s*($h+0.275)}] 0.17
    }
}
# Wiring inside one row of nf fingers centred on x: via1 on every strip,
# the outer strips to the upper m2 bar and the inner ones to the lower,
# m1 bars over the top and bottom gate contacts. A dummy takes one m2
# plate over everything. paths names the DC paths of the two bars.
proc rowwire {x nf w kind {paths {}}} {
    global p
    set h [expr {$w / 2.}]
    set e [expr {$nf * $p / 2.}]
    lassign [bars $w $kind] b0 b1
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x - $e + $k * $p}]
        set s [expr {$k % 2 == 0 ? 1 : -1}]
        rect via1 [expr {$xs-0.13}] [expr {$s*$b0}] [expr {$xs+0.13}] [expr {$s*$b1}]
        if {$kind eq "quad"} {
            rect m1 [expr {$xs-0.13}] [expr {$s*($b0-0.09)}] [expr {$xs+0.13}] [expr {$s*($b1+0.035)}]
            rect m2 [expr {$xs-0.16}] [expr {$s*$b0}] [expr {$xs+0.16}] [expr {$s*$b1}]
        }
    }
    foreach path $paths c $::cover($kind) n [list [expr {$nf / 2 + 1}] [expr {$nf / 2}]] {
        if {$path eq ""} continue
        note $path m1   [expr {$kind eq "quad" ? 0.26 : 0.23}] $n
        note $path mcon [cuts mcon [expr {$c * $w / 100.}]] $n
        note $path via1 [cuts via1 [expr {$b1 - $b0}]] $n
    }
    foreach s {1 -1} {
        rect m1 [expr {$x-$e+0.095}] [expr {$s*($h+0.16)}] [expr {$x+$e-0.095}] [expr {$s*($h+0.39)}]
        if {$kind in {cg cs}} {gatebar $x $nf $h $s}
        if {$kind eq "dummy"} {v1 $x [expr {$s*($h+0.275)}]} \
        else {
            lassign [barspan $w $kind] m0 m1
            rect m2 [expr {$x-$e-0.16}] [expr {$s*$m0}] [expr {$x+$e+0.16}] [expr {$s*$m1}]
        }
    }
    if {$kind eq "dummy"} {
        rect m2 [expr {$x-$e-0.13}] [expr {-$h-0.405}] [expr {$x+$e+0.13}] [expr {$h+0.405}]
    }
}
# gate stub at x: both gate bars up to y1, where the stub rises onto
# the m2 track (layer m2) or the m4 strap (layer m4)
proc gatestub {x w y1 layer} {
    set g [expr {$w / 2. + 0.275}]
    up13 $x $g; up13 $x [expr {-$g}]
    stub $x [expr {-$g}] $y1
    if {$layer eq "m2"} {sq via2 $x $y1 0.28} else {via via3 $x $y1 1 1}
}
# DC stub: from the upper (s = 1) or lower (s = -1) bar to the track at
# y1 and on to y2, 0.8 of m3 with 2 x ny via2 cuts on the bar and 2 x 2
# on the track. On a quad bar the stub's m2 reaches 0.2 from the middle
# line for two rows of via2.
proc barstub {x w s y1 y2 path kind {via 1}} {
    lassign [barspan $w $kind] b0 b1
    if {$kind eq "quad"} {
        set b0 0.2
        rect m2 [expr {$x-0.4}] [expr {$s*$b0}] [expr {$x+0.4}] [expr {$s*$b1}]
    }
    set ny [cuts via2 [expr {$b1 - $b0 - 0.09}]]
    set yb [expr {$s * ($b1 - 0.045 - [span via2 $ny] / 2.)}]
    via via2 $x $yb 2 $ny
    set d [expr {$y2 > $yb ? 1 : -1}]
    set ends [list [expr {$yb - $d * ([span via2 $ny] / 2. + 0.03)}] [expr {$y2 + $d * 0.37}]]
    rect m3 [expr {$x-0.4}] [tcl::mathfunc::min {*}$ends] [expr {$x+0.4}] [tcl::mathfunc::max {*}$ends]
    if {$via} {via via2 $x $y1 2 2}
    note $path m2 [expr {[lindex [barspan $w $kind] 1] - [lindex [barspan $w $kind] 0]}]
    note $path via2 [expr {2 * $ny}] [incr ::stubs($path)]
    note $path m3 0.8
}
# n positions at pitch d, centred on x
proc spread {x n d} {
    set l {}
    for {set i 0} {$i < $n} {incr i} {lappend l [expr {$x + ($i - ($n-1)/2.) * $d}]}
    return $l
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
# Rings stand 0.6 apart. DC tracks are 2 um of m2 and the CS's vss 2.4
# um (1.58 mA/um at 105 C). Over the quad each pair of lines (mix, lo)
# lies between vss lines and every stub of a pair runs to the far line
# of the pair, so both lines of a pair see the same wiring. The gate
# nets run on m4 straps: low over their own rows, so that the gate
# stubs stay short, and above the quad lines between the rows. The MIM
# row starts 3 above the upper strap so that the via3 of the CBYP tab
# keeps 1.34 from each capm (capm.11).
load algmix_core -silent
set w   [wf $MQ]
set hr  [expr {$w / 2. + 0.87}]
set hrc [expr {$hr - 0.085}] ;# ring contact line
#                           over the quad
set T(mix_p)   [expr {$hr + 1.6}]
set T(mix_n)   [expr {$hr + 4.2}]
set T(vss1)    [expr {$hr + 6.0}]
set T(lo_p)    [expr {$hr + 6.8}]
set T(lo_n)    [expr {$hr + 7.6}]
set T(vss2)    [expr {$hr + 8.4}]
set T(vb_cg)   [expr {$hr + 10.6}]
set T(cs_gate) [expr {$hr + 13.9}]
#                           over the CG and the CS
set R(vb_cg)   [expr {$hr + 1.6}]
set R(vss)     [expr {$hr + 1.8}]
set R(cs_gate) [expr {$hr + 5.4}]
set yM [expr {$T(cs_gate) + 1.5 + 3.0}]
#                           under the rows
set B(node_b)  [expr {-$hr - 1.6}]
set B(node_a)  [expr {$B(node_b) - 3.6}]
set B(vss)     [expr {$B(node_a) - 2.1}]
set mixtop [expr {$T(mix_n) + 0.6}]

set ncg [lindex $MCG 2]
set ncs [lindex $MCS 2]
set nq  [expr {[lindex $MQ 2] / 2}]
set nd  [lindex $MDUM 2]
set sg  1.0 ;# outer strip to outer strip between quad units, room for a tap tie

set xcg [expr {$ncg * $p / 2. + 0.655}]
set wq  [expr {(8 * $nq + 2 * $nd) * $p + 9 * $sg}]
set xq  [expr {2 * $xcg + 0.6 + $wq / 2. + 0.655}]
set ql  [expr {$xq - $wq / 2. - 0.655}]
set qr  [expr {$xq + $wq / 2. + 0.655}]
set xcs [expr {$qr + 0.6 + $ncs * $p / 2. + 0.655}]
set csr [expr {$xcs + $ncs * $p / 2. + 0.655}]
set xrg [expr {$csr + 0.6 + 0.825}]
set xend [expr {$xrg + 0.825}]

# ----------------------------------------------------------------------
# CG: source up into CC's bottom plate, drain down to node_a, both at
# every column; gates up to the vb_cg strap between columns
# ----------------------------------------------------------------------
fetgen algmix_core_mcg $MCG $ncg 1 cg
put algmix_core_mcg $xcg 0
rowwire $xcg $ncg [wf $MCG] cg {rf_in_cg node_a_cg}
set cgcols [spread $xcg [expr {int($ncg * $p / 2.4)}] 2.4]
foreach x $cgcols {
    barstub $x [wf $MCG] 1 [expr {$yM + 0.5}] [expr {$yM + 0.5}] rf_in_cg cg 0
    barstub $x [wf $MCG] -1 $B(node_a) $B(node_a) node_a_cg cg
}
set cggate [spread $xcg [expr {[llength $cgcols] - 1}] 2.4]
foreach x $cggate {gatestub $x [wf $MCG] $R(vb_cg) m4}

# ----------------------------------------------------------------------
# Quad: units interleaved D A B C | C B A D, the right half mirrored, so
# both LO phases, both pairs and both outputs share one centroid. Each
# unit has its gate stub in the middle and a drain and a source stub on
# either side, so every lo line runs beside its own unit's mix line.
# ----------------------------------------------------------------------
#        drain  gate  source
array set net {
    A {mix_p lo_p node_a}
    B {mix_n lo_n node_a}
    C {mix_n lo_p node_b}
    D {mix_p lo_n node_b}
}
fetgen algmix_core_mq $MQ $nq 0 quad
fetgen algmix_core_mdum $MDUM $nd 0 dummy
set x [expr {$xq - $wq / 2.}]
set gaps {}
set ext {}
set dums {}
foreach u {DUM D A B C C B A D DUM} i {0 1 2 3 4 5 6 7 8 9} {
    set n [expr {$u eq "DUM" ? $nd : $nq}]
    set x [expr {$x + $n * $p / 2.}]
    set f [expr {$i >= 5}]
    if {$u eq "DUM"} {
        put algmix_core_mdum $x 0 $f
        rowwire $x $n $w dummy
        sq via2 $x 0 0.28
        stub $x $B(vss) $T(vss2)
        foreach y [list $B(vss) $T(vss1) $T(vss2)] {sq via2 $x $y 0.28}
        lappend dums $x
    } else {
        put algmix_core_mq $x 0 $f
        rowwire $x $n $w quad {quad_drain quad_source}
        lassign $net($u) d g src
        foreach side {-0.9 0.9} {
            set xs [expr {$x + $side}]
            barstub $xs $w 1 $T($d) $mixtop quad_drain quad
            barstub $xs $w -1 $B($src) $B($src) quad_source quad
        }
        gatestub $x $w $T($g) m2
        stub $x $T($g) $T(lo_n)
        lappend ext [expr {$x - 1.3}] [expr {$x + 1.3}]
    }
    set x [expr {$x + $n * $p / 2. + $sg}]
    lappend gaps [expr {$x - $sg / 2.}]
}
set gaps [lrange $gaps 0 end-1]
# tap ring round the row, by the generator's own ring procedure
load algmix_core_qring -silent
box values 0 0 0 0
sky130::guard_ring [expr {$wq + 1.14}] [expr {$w + 1.57}] [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub viagl 50 viagr 50}]
load algmix_core -silent
put algmix_core_qring $xq 0

# ----------------------------------------------------------------------
# CS: source up to the vss strap over the row at every column, drain
# down to node_b at every second column, which keeps node_b's wiring
# small; gates up to the cs_gate strap between columns
# ----------------------------------------------------------------------
fetgen algmix_core_mcs $MCS $ncs 1 cs
put algmix_core_mcs $xcs 0
rowwire $xcs $ncs [wf $MCS] cs {vss_cs node_b_cs}
set cscols [spread $xcs [expr {int($ncs * $p / 2.4)}] 2.4]
foreach {x xd} $cscols {
    barstub $x  [wf $MCS] 1 $R(vss) $R(vss) vss_cs cs
    barstub $xd [wf $MCS] 1 $R(vss) $R(vss) vss_cs cs
    barstub $xd [wf $MCS] -1 $B(node_b) $B(node_b) node_b_cs cs
}
set csgate [spread $xcs [expr {[llength $cscols] / 2}] 4.8]
foreach x $csgate {gatestub $x [wf $MCS] $R(cs_gate) m4}

# ----------------------------------------------------------------------
# RG, upright: top end on cs_gate, bottom end is vb_cs
# ----------------------------------------------------------------------
gen algmix_core_rg sky130_fd_pr__res_high_po_0p35 \
    [list w [lindex $RG 0] l [lindex $RG 1] viagl 50]
put algmix_core_rg $xrg 0
set rt [expr {[lindex $RG 1] / 2. + 1.0}] ;# middle of the top contact
up13 $xrg $rt
stub $xrg $rt $R(cs_gate)
via via3 $xrg $R(cs_gate) 1 1
rect m1 [expr {$xrg-0.125}] [expr {-$rt-0.5}] [expr {$xrg+0.125}] [expr {-$rt+0.5}]

# ----------------------------------------------------------------------
# MIMs: CC over CG, then CIN and CBYP, 1.5 apart (capm.11)
# ----------------------------------------------------------------------
foreach c {CC CIN CBYP} {
    lassign [set $c] cw cl
    gen algmix_core_[string tolower $c] sky130_fd_pr__cap_mim_m3_1 [list w $cw l $cl]
    set mw($c) [expr {$cw + 1.86}]
    set my($c) [expr {$yM + $cl / 2. + 0.2}]
}
set mx(CC)   [expr {$mw(CC) / 2.}]
set mx(CIN)  [expr {$mw(CC) + 1.5 + $mw(CIN) / 2.}]
set mx(CBYP) [expr {$mw(CC) + 1.5 + $mw(CIN) + 1.5 + $mw(CBYP) / 2.}]
foreach c {CC CIN CBYP} {put algmix_core_[string tolower $c] $mx($c) $my($c)}

# CIN's top plate (rf_in) joins CC's bottom-plate m4 strip
rect m4 [expr {$mx(CC) + [lindex $CC 0] / 2. + 0.43}] [expr {$yM + 1}] \
    [expr {$mx(CIN) - [lindex $CIN 0] / 2. - 0.3}] [expr {$yM + 9}]

# top-plate tabs: CC straight down onto the cs_gate strap; CBYP down to
# m3 over the cs_gate strap and up again onto the vb_cg strap
set xtcc [expr {$mx(CC) + [lindex $CC 0] / 2. - 2.5}]
set xtby [expr {$mx(CBYP) - $mw(CBYP) / 2. + 2.5}]
rect m4 [expr {$xtcc-1.5}] [expr {$T(cs_gate)-1.0}] [expr {$xtcc+1.5}] [expr {$yM+1.0}]
set ytab [expr {$T(cs_gate) + 2.5}]
rect m4 [expr {$xtby-1.0}] [expr {$ytab-0.5}] [expr {$xtby+1.0}] [expr {$yM+1.0}]
via via3 $xtby $ytab 4 2
rect m3 [expr {$xtby-0.9}] [expr {$T(vb_cg)-0.5}] [expr {$xtby+0.9}] [expr {$ytab+0.5}]
via via3 $xtby $T(vb_cg) 4 2

# vss up into the bottom plates. CBYP's plate is the CG gate's AC
# ground and CIN's the input's, so both reach the vss strap only beside
# the pin, where no CS current flows under them; CIN's plate joins
# CBYP's, and the quad's upper vss line joins CIN's.
set xpin [expr {$xcs - 2.4}]
foreach x [list [expr {$xpin - 1.2}] [expr {$xpin + 1.2}]] {
    rect m3 [expr {$x-0.4}] $R(vss) [expr {$x+0.4}] [expr {$yM + 0.7}]
}
rect m3 [expr {$mx(CIN) + $mw(CIN) / 2. - 1.0}] [expr {$yM - 0.6}] \
    [expr {$mx(CBYP) - $mw(CBYP) / 2. + 0.8}] [expr {$yM + 0.1}]
foreach x [spread $mx(CIN) 5 1.6] {
    sq via2 $x $T(vss2) 0.28
    stub $x $T(vss2) [expr {$yM + 0.5}]
}

# ----------------------------------------------------------------------
# Tracks, straps, ring ties and vss
# ----------------------------------------------------------------------
# quad lines span the quad's own stubs; the vss lines reach the dummies
set q0 [tcl::mathfunc::min {*}$ext]
set q1 [tcl::mathfunc::max {*}$ext]
foreach t {mix_p mix_n} {track $T($t) [expr {$q0 - 0.8}] [expr {$q1 + 0.8}] 2.0}
foreach t {lo_p lo_n}   {track $T($t) [expr {$q0 - 0.8}] [expr {$q1 + 0.8}]}
foreach t {vss1 vss2} {track $T($t) [expr {[lindex $dums 0] - 0.3}] [expr {[lindex $dums 1] + 0.3}]}
note quad_drain m2 2.0

# gate straps on m4, low over their own rows, stepping up to run over
# the quad lines in the gaps between the rings
set xjg [expr {2 * $xcg + 0.3}]
set xjs [expr {$qr + 0.3}]
track $R(vb_cg)   [expr {[lindex $cggate 0] - 1.0}] [expr {$xjg + 1.0}] 2.0 m4
rect m4 [expr {$xjg-1.0}] $R(vb_cg) [expr {$xjg+1.0}] $T(vb_cg)
track $T(vb_cg)   [expr {$xjg - 1.0}] [expr {$xtby + 1.0}] 2.0 m4
track $T(cs_gate) [expr {$xtcc - 1.5}] [expr {$xjs + 1.5}] 3.0 m4
# cs_gate steps down on m3 between the quad and the CS, so that the
# vb_cg strap can run over it to a CBYP that sits beyond the step
rect m3 [expr {$xjs-0.6}] [expr {$R(cs_gate)-0.6}] [expr {$xjs+0.6}] [expr {$T(cs_gate)+0.6}]
via via3 $xjs $R(cs_gate) 2 2
via via3 $xjs $T(cs_gate) 2 2
track $R(cs_gate) [expr {$xjs - 1.0}] [expr {$xrg + 1.0}] 2.0 m4

# node tracks under the rows, vss over the CS and under everything
track $B(node_b) $q0 [expr {[lindex $cscols end] + 0.4}] 2.0
track $B(node_a) [expr {[lindex $cgcols 0] - 0.4}] $q1 2.0
track $R(vss) [expr {$qr + 0.6}] $xend 2.4
track $B(vss) 0 $xend 1.0
foreach path {node_a_cg node_b_cs quad_source} {note $path m2 2.0}
note vss_cs m2 2.4

# ring bottoms down to vss: CG's ends, the quad's ends
foreach x [list 0.455 [expr {2*$xcg - 0.455}] [lindex $gaps 0] [lindex $gaps end]] {
    tap13 $x [expr {-$hrc}]; stub $x [expr {-$hrc}] $B(vss); sq via2 $x $B(vss) 0.28
}
# neighbouring rings joined on m1
foreach x [list [expr {2*$xcg}] $qr $csr] {
    rect m1 [expr {$x - 0.17}] -0.5 [expr {$x + 0.77}] 0.5
}

# ----------------------------------------------------------------------
# Ports, on metal in the top cell
# ----------------------------------------------------------------------
pin rf_in  m3 [lindex $cgcols [expr {[llength $cgcols] / 2}]] [expr {$yM - 0.5}]
pin vb_cg  m4 [expr {[lindex $cggate 0] - 0.5}] $R(vb_cg)
pin vb_cs  m1 $xrg [expr {-$rt}]
pin lo_p   m2 [expr {$q0 - 0.4}] $T(lo_p)
pin lo_n   m2 [expr {$q0 - 0.4}] $T(lo_n)
pin mix_p  m2 [expr {$q1 + 0.4}] $T(mix_p)
pin mix_n  m2 [expr {$q1 + 0.4}] $T(mix_n)
pin node_a m2 [expr {2 * $xcg + 0.3}] $B(node_a)
pin node_b m2 [expr {($qr + [lindex $cscols 0]) / 2.}] $B(node_b)
pin vss    m2 $xpin $R(vss)

# ----------------------------------------------------------------------
# DC path table, from the dimensions above
# ----------------------------------------------------------------------
dict for {path layers} $paths {
    set cols {}
    foreach layer {m1 mcon via1 m2 via2 m3} {
        if {![dict exists $layers $layer]} continue
        set value [dict get $layers $layer]
        if {[string match m? $layer]} {
            lappend cols [format "%s width %.2f um" $layer $value]
        } else {
            lappend cols [format "%s %d cuts x %d" $layer $value $count($path,$layer)]
        }
    }
    puts [format "path %-20s %s" $path [join $cols ", "]]
}

select top cell
set bb [sky130::getbox]
puts [format "algmix_core: %.2f x %.2f um" \
    [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
gds write build/layout/algmix_core.gds
quit -noprompt
