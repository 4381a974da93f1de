# ======================================================================
# algmix_core.tcl: layout of the transconductor and switching quad
# ======================================================================
# Run by `make layout` (Magic in batch, from the project's root); writes
# build/layout/algmix_core.gds. Every device comes from the kit's own
# generators in sky130A.tcl; this script only places them and draws
# straight wires: m2 across, m3 up and down, m4 to the MIM top plates.
#
#   y 8 up     CC (rf_in | cs_gate)   CIN (rf_in | vss)   CBYP (vb_cg | vss)
#   y 2 to 7   m2 tracks: mix_p mix_n lo_p lo_n vb_cg cs_gate (quad);
#              cs_gate (CS)
#   y 0        CG | quad: dummy D A B C C B A D dummy | CS | RG
#   y -2 to -5 m2 tracks: node_b node_a vss

# ----------------------------------------------------------------------
# Device sizes, as in xschem/algmix_core.sch (um); one edit resizes
# ----------------------------------------------------------------------
#             W      L      nf
set MCG  {    80     0.15   40 }
set MCS  {    160    0.15   80 }
set MQ   {    24     0.15   12 }   ;# each of MQ1 to MQ4, in two units
set MDUM {    4      0.15   2  }   ;# quad end dummies, all on vss
#             W      L
set CBYP {    30     30 }
set CC   {    30     30 }
set CIN  {    10     10 }
set RG   {    0.35   2  }

drc off
snap internal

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

# via1 with an m1 pad: a 0.23 gate bar or a 0.17 ring is too thin (via.5a)
proc v1 {x y} {
    rect m1 [expr {$x-0.25}] [expr {$y-0.13}] [expr {$x+0.25}] [expr {$y+0.13}]
    sq via1 $x $y 0.26
}
# m1 up to m3 at a point (gate bar); from li up (tap ring)
proc up13 {x y} {v1 $x $y; sq m2 $x $y 0.4; sq via2 $x $y 0.32}
proc tap13 {x y} {sq mcon $x $y 0.17; up13 $x $y}
# m3 stub from y0 to y1, with a via2 onto the m2 at each listed end
proc stub {x y0 y1 {vias {}}} {
    rect m3 [expr {$x-0.2}] [expr {min($y0,$y1)-0.2}] [expr {$x+0.2}] [expr {max($y0,$y1)+0.2}]
    foreach y $vias {sq via2 $x $y 0.32}
}
proc track {y x0 x1 {w 0.4}} {rect m2 $x0 [expr {$y-$w/2.}] $x1 [expr {$y+$w/2.}]}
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
# and top, 0.16 to 0.39 past the diffusion; its tap ring is li only,
# 0.57 past the end strips and 0.785 past the diffusion, with m1 on the
# sides for the ties between rings. Each strip gets m1 on the half
# towards its own m2 bar only, which halves the drain-source wiring
# capacitance of a row (33 to 17 fF on the CS).
set p 0.48
proc wf {dev} {expr {[lindex $dev 0] / double([lindex $dev 2])}}
proc fetgen {cell dev nf guard {up outer}} {
    set a [expr {$up eq "outer" ? {viadrn -40 viasrc +40} : {viadrn +40 viasrc -40}}]
    gen $cell sky130_fd_pr__nfet_01v8 [concat [list w [wf $dev] l [lindex $dev 1] \
        nf $nf guard $guard viagl 50 viagr 50] $a]
}
# bars: the upper m2 bar spans y 0.25 to w/2-0.25, the lower one
# mirrored, 0.41 clear of the gate bars (less Miller capacitance)
proc ybar {w} {expr {$w / 4.}}
# Wiring inside one row of nf fingers centred on x: via1 on every strip,
# one strip set to each m2 bar, m1 bars over the top and bottom gate
# contacts. A dummy (up = all) takes one m2 plate over everything.
proc rowwire {x nf w {up outer}} {
    global p
    set h [expr {$w / 2.}]
    set e [expr {$nf * $p / 2.}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x - $e + $k * $p}]
        set s [expr {(($k % 2 == 0) == ($up ne "inner")) ? 1 : -1}]
        rect via1 [expr {$xs-0.13}] [expr {$s*0.25}] [expr {$xs+0.13}] [expr {$s*($h-0.25)}]
    }
    foreach s {1 -1} {
        rect m1 [expr {$x-$e+0.095}] [expr {$s*($h+0.16)}] [expr {$x+$e-0.095}] [expr {$s*($h+0.39)}]
        if {$up eq "all"} {v1 $x [expr {$s*($h+0.275)}]} \
        else {rect m2 [expr {$x-$e-0.13}] [expr {$s*0.25}] [expr {$x+$e+0.13}] [expr {$s*($h-0.25)}]}
    }
    if {$up eq "all"} {
        rect m2 [expr {$x-$e-0.13}] [expr {-$h-0.405}] [expr {$x+$e+0.13}] [expr {$h+0.405}]
    }
}
# gate stub at x: both gate bars up to the m2 track at yt
proc gatestub {x w yt} {
    set g [expr {$w / 2. + 0.275}]
    up13 $x $g; up13 $x [expr {-$g}]
    stub $x [expr {-$g}] $yt [list $yt]
}
# stub from the upper (s = 1) or lower (s = -1) bar to the track at yt
proc barstub {x w s yt {via 1}} {
    set yb [expr {$s * [ybar $w]}]
    sq via2 $x $yb 0.32
    stub $x $yb $yt [expr {$via ? [list $yt] : {}}]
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
# Rings stand 0.6 apart. Tracks are 0.4 wide at a 0.8 pitch; node_b, the
# CS drain and the net whose capacitance costs most noise, runs next to
# the row and away from vss. The MIM row starts 1.6 above the top track,
# so that the top plates' via stacks keep 1.34 from each capm (capm.11).
load algmix_core -silent
set w   [wf $MQ]
set hr  [expr {$w / 2. + 0.87}]
set hrc [expr {$hr - 0.085}] ;# ring contact line
foreach i {0 1 2 3 4 5} {set T($i) [expr {$hr + 0.7 + 0.8 * $i}]}
set B(nb)  [expr {-$hr - 0.7}]
set B(na)  [expr {$B(nb) - 0.8}]
set B(vss) [expr {$B(na) - 1.5}]
set yM [expr {$T(5) + 1.6}]

set ncg [lindex $MCG 2]
set ncs [lindex $MCS 2]
set nq  [expr {[lindex $MQ 2] / 2}]
set nd  [lindex $MDUM 2]
set sg  0.62 ;# outer strip to outer strip between quad units: diffusions 0.33 apart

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
# CG: source (outer) up into CC's bottom plate all along, drain down to
# node_a at the end next to the quad only
# ----------------------------------------------------------------------
fetgen algmix_core_mcg $MCG $ncg 1
put algmix_core_mcg $xcg 0
rowwire $xcg $ncg [wf $MCG]
set cgcols [spread $xcg [expr {int($ncg * $p / 2.4)}] 2.4]
foreach x $cgcols {barstub $x [wf $MCG] 1 [expr {$yM + 0.5}] 0}
foreach x [lrange $cgcols end-1 end] {barstub $x [wf $MCG] -1 $B(na)}
set cggate [spread $xcg [expr {int($ncg * $p / 4.8)}] 4.8]
foreach x $cggate {gatestub $x [wf $MCG] $T(4)}

# ----------------------------------------------------------------------
# Quad: units interleaved D A B C | C B A D, the right half mirrored, so
# both LO phases, both pairs and both outputs share one centroid
# ----------------------------------------------------------------------
#        drain  gate  source
array set net {
    A {mix_p lo_p node_a}
    B {mix_n lo_n node_a}
    C {mix_n lo_p node_b}
    D {mix_p lo_n node_b}
}
array set ty {mix_p 0 mix_n 1 lo_p 2 lo_n 3 node_a na node_b nb}
fetgen algmix_core_mq $MQ $nq 0
fetgen algmix_core_mdum $MDUM $nd 0
set x [expr {$xq - $wq / 2.}]
set gaps {}
set ext {}
foreach u {DUM D A B C C B A D DUM} i {0 1 2 3 4 5 6 7 8 9} {
    set n [expr {$u eq "DUM" ? $nd : $nq}]
    set x [expr {$x + $n * $p / 2.}]
    set f [expr {$i >= 5}]
    set s [expr {$f ? -1 : 1}]
    if {$u eq "DUM"} {
        put algmix_core_mdum $x 0 $f
        rowwire $x $n $w all
        sq via2 $x 0 0.32; stub $x 0 $B(vss) [list $B(vss)]
    } else {
        put algmix_core_mq $x 0 $f
        rowwire $x $n $w
        lassign $net($u) d g src
        barstub [expr {$x - $s * 0.72}] $w 1 $T($ty($d))
        barstub [expr {$x - $s * 0.72}] $w -1 $B($ty($src))
        gatestub [expr {$x + $s * 0.72}] $w $T($ty($g))
        lappend ext [expr {$x - 0.92}] [expr {$x + 0.92}]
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
# CS: drain (inner) on the upper bar, to node_b at the end next to the
# quad only; source (outer) on the lower bar, down to vss all along
# ----------------------------------------------------------------------
fetgen algmix_core_mcs $MCS $ncs 1 inner
put algmix_core_mcs $xcs 0
rowwire $xcs $ncs [wf $MCS] inner
set cscols [spread $xcs [expr {int($ncs * $p / 2.4)}] 2.4]
foreach x [lrange $cscols 0 1] {barstub $x [wf $MCS] 1 $B(nb)}
foreach x [lrange $cscols 2 end] {barstub $x [wf $MCS] -1 $B(vss)}
set csgate [spread $xcs [expr {int($ncs * $p / 4.8)}] 4.8]
foreach x $csgate {gatestub $x [wf $MCS] $T(0)}

# ----------------------------------------------------------------------
# RG, upright: top end on cs_gate, bottom end is vb_cs
# ----------------------------------------------------------------------
gen algmix_core_rg sky130_fd_pr__res_high_po_0p35 \
    [list w [lindex $RG 0] l [lindex $RG 1] viagl 50]
put algmix_core_rg $xrg 0
set rt [expr {[lindex $RG 1] / 2. + 1.0}] ;# middle of the top contact
up13 $xrg $rt
stub $xrg $rt $T(0) [list $T(0)]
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
# top-plate tabs: CC down to the cs_gate track, CBYP to the vb_cg track
proc tab {x yt ym} {
    rect m4 [expr {$x-0.4}] [expr {$yt-0.3}] [expr {$x+0.4}] [expr {$ym+1.0}]
    sq m3 $x $yt 0.5; sq via3 $x $yt 0.4; sq via2 $x $yt 0.32
}
set xtcc [expr {$mx(CC) + [lindex $CC 0] / 2. - 2.0}]
set xtby [expr {$mx(CBYP) - $mw(CBYP) / 2. + 2.0}]
tab $xtcc $T(5) $yM
tab $xtby $T(4) $yM
# vss up into the bottom plates of CIN and CBYP, from the tap rings
set vtop {}
foreach x $gaps {
    if {abs($x - $mx(CIN)) < $mw(CIN) / 2. - 0.5 || $x > $xtby + 1.0} {lappend vtop $x}
}
foreach x [spread $xcs 7 4.8] {
    if {$x > $xtby + 1.0 && $x < $mx(CBYP) + $mw(CBYP) / 2. - 0.3} {lappend vtop $x}
}
foreach x $vtop {tap13 $x $hrc; stub $x $hrc [expr {$yM + 0.5}]}

# ----------------------------------------------------------------------
# Tracks, ring ties and vss
# ----------------------------------------------------------------------
# quad tracks span the quad's own stubs only
set q0 [tcl::mathfunc::min {*}$ext]
set q1 [tcl::mathfunc::max {*}$ext]
foreach i {0 1 2 3} {track $T($i) $q0 $q1}
track $T(4) [expr {[lindex $cggate 0] - 0.2}] [expr {$xtby + 0.3}]
# cs_gate: over the quad on the top track, over CS and RG on the lowest
set xj [expr {$qr + 0.3}]
track $T(5) [expr {$xtcc - 0.3}] [expr {$xj + 0.2}]
stub $xj $T(0) $T(5) [list $T(0) $T(5)]
track $T(0) [expr {$xj - 0.2}] [expr {$xrg + 0.2}]
track $B(nb) $q0 [expr {[lindex $cscols 1] + 0.2}]
track $B(na) [expr {[lindex $cgcols end-1] - 0.2}] $q1
track $B(vss) 0 $xend 1.0
# ring bottoms down to vss: CG's ends, and between the quad units
foreach x [concat [list 0.455 [expr {2*$xcg - 0.455}]] $gaps] {
    tap13 $x [expr {-$hrc}]; stub $x [expr {-$hrc}] $B(vss) [list $B(vss)]
}
# neighbouring rings joined on m1
foreach x [list [expr {2*$xcg}] $qr $csr] {
    rect m1 [expr {$x - 0.17}] -0.5 [expr {$x + 0.77}] 0.5
}

# ----------------------------------------------------------------------
# Ports, on metal in the top cell
# ----------------------------------------------------------------------
pin rf_in  m3 [lindex $cgcols 0] [expr {$T(5) + 0.8}]
pin vb_cg  m2 [expr {[lindex $cggate 0] + 0.8}] $T(4)
pin vb_cs  m1 $xrg [expr {-$rt}]
pin lo_p   m2 [expr {$q0 + 0.4}] $T(2)
pin lo_n   m2 [expr {$q0 + 0.4}] $T(3)
pin mix_p  m2 [expr {$q1 - 0.4}] $T(0)
pin mix_n  m2 [expr {$q1 - 0.4}] $T(1)
pin node_a m2 [expr {[lindex $cgcols end] + 0.8}] $B(na)
pin node_b m2 [expr {$xq}] $B(nb)
pin vss    m2 1.2 $B(vss)

select top cell
set bb [sky130::getbox]
puts [format "algmix_core: %.2f x %.2f um" \
    [expr {[lindex $bb 2] - [lindex $bb 0]}] [expr {[lindex $bb 3] - [lindex $bb 1]}]]
gds write build/layout/algmix_core.gds
quit -noprompt
