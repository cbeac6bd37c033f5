# Ovelta residue OTA layout (cells/ovelta_ota.spice), drawn with the kit's
# Magic device generators. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ovelta_ota.tcl
# It writes build/layout/ovelta_ota.mag and .gds.
#
# Floor plan, bottom to top: channel A with the NMOS sources and drains;
# substrate ties (vss); the NMOS row; channel B with the NMOS gates; channel
# C with the PMOS sources and drains; n-well ties (vdda); the PMOS row;
# channel D with the PMOS gates; n-well ties; the capacitors. In each channel
# every net has one Metal3 track; each device terminal drops a Metal2 stub
# straight onto its net's track. Metal4 joins a net's tracks in different
# channels at the right of the rows, and takes each capacitor plate down to
# its net's track in channel D.
#
# Matching: the input pairs and both cascode pairs are split into unit
# devices in ABBA order (p n n p) with a dummy at each end, so both sides
# share one centroid; the coupling, level-shift and CMFB capacitors sit in
# mirror order about the middle of the capacitor rows.

set root [pwd]
file mkdir build/layout
cd build/layout
# start from an empty cell: the last run's .mag names generated cells that
# live only in its GDS
file delete -force ovelta_ota.mag ovelta_ota.gds
set top ovelta_ota
load $top -silent
box values 0 0 0 0

# --- drawing helpers (um) ---------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

set track_pitch 0.6   ;# 0.24 um Metal3 tracks at 0.36 um spacing (M3.b 0.21)
set track_w 0.24
set stub_w 0.2        ;# Metal2 stubs as wide as the generators' contact stripes

# device table: the terminals of each placed device, {net x y side}
set terms {}
# every device cell made, by parameters, so equal devices share one cell
array set devcell {}

# mos TYPE W L NF X Y {D net G net S net}: place a device with its diffusion's
# lower edge at Y and its left edge at X; returns the x after it
proc mos {type w l nf x ybot nets} {
    global terms devcell row
    set key "$type $w $l $nf"
    if {![info exists devcell($key)]} {
        set p [sg13g2::${type}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p topc 1
        dict set p botc 0
        # narrow devices: the generator's gate contact would sit 0.16 um
        # from the source and drain metal (M1.b 0.18); move it out
        if {$w < 1.0} {dict set p gate_to_polycont 0.5}
        # short fingers: one poly bar joins the gate contacts, which would
        # otherwise stand 0.08 um apart (M1.b)
        if {$nf > 1 && $l < 0.5} {dict set p conn_gates 1}
        box values -1000 -1000 -1000 -1000
        magic::gencell sg13g2::$type tmpdev {*}$p
        set cd [instance list celldef tmpdev]
        select cell tmpdev
        delete
        # read the cell's own box and terminal labels
        load $cd
        select top cell
        set cbox [box values]
        set labs {}
        set nports [port last]
        for {set i 1} {$i <= $nports} {incr i} {
            set name [port $i name]
            findlabel $name
            set b [box values]
            lappend labs $name [lindex $b 0] [lindex $b 1]
        }
        load $::top
        set devcell($key) [list $cd $cbox $labs]
    }
    lassign $devcell($key) cd cbox labs
    # diffusion bottom is at -w/2 in the cell
    set ox [expr {$x - [lindex $cbox 0]}]
    set oy [expr {$ybot + $w / 2.0}]
    box values $ox $oy $ox $oy
    getcell $cd child 0 0 parent $ox $oy
    # terminals: source/drain columns alternate D, S from the left; the
    # generator labels all but the last column
    set cols {}
    set gates {}
    foreach {name lx ly} $labs {
        if {[string index $name 0] eq "G"} {
            lappend gates [expr {$ox + $lx}] [expr {$oy + $ly}]
        } else {
            lappend cols [expr {$ox + $lx}] [expr {$oy + $ly}]
        }
    }
    set cols [lsort -real -stride 2 -index 0 $cols]
    if {$nf > 1} {
        set pitch [expr {[lindex $cols 2] - [lindex $cols 0]}]
        set lastx [expr {[lindex $cols end-1] + $pitch}]
        if {[llength $cols] < 2 * ($nf + 1)} {
            lappend cols $lastx [lindex $cols end]
        }
    }
    set k 0
    foreach {cx cy} $cols {
        # narrow devices: lengthen the contact's Metal1 downwards to the
        # minimum area (M1.d 0.09 um2)
        if {$w < 1.0} {rect metal1 [expr {$cx - 0.1}] [expr {$cy - 0.4}] [expr {$cx + 0.1}] $cy}
        set net [dict get $nets [expr {$k % 2 == 0 ? "D" : "S"}]]
        lappend terms [list $net $cx $cy [expr {$row eq "N" ? "A" : "C"}]]
        incr k
    }
    foreach {gx gy} $gates {
        lappend terms [list [dict get $nets G] $gx $gy [expr {$row eq "N" ? "B" : "D"}]]
    }
    return [expr {$x + [lindex $cbox 2] - [lindex $cbox 0]}]
}

# --- devices ----------------------------------------------------------------
# {type w l nf D G S}, left to right; sizes as in cells/ovelta_ota.spice,
# wide devices split into fingers or unit devices of at most 5 um
set n {sg13_lv_nmos}
set p {sg13_lv_pmos}
set nrow [list \
    "$n 0.15 0.13 1 rstb rst vss" \
    "$n 0.15 0.13 1 rsth rstb vss" \
    "$n 0.48 2 1 pb ibn vss" \
    "$n 0.5 2 1 vbp ibn vss" \
    "$n 0.5 2 1 vbpc ibn vss" \
    "$n 0.38 1 1 vbn vbn vss" \
    "$n 0.15 9 1 vbnc vbnc vss" \
    "$n 0.3 0.13 1 fap rsth outp" \
    "$n 0.3 0.13 1 fap rstb vcm" \
    "$n 0.3 0.13 1 fbp rsth ngp" \
    "$n 0.3 0.13 1 fbp rstb vbn" \
    "$n 0.3 0.13 1 fcp rsth pgp" \
    "$n 0.3 0.13 1 fcp rstb vbp" \
    "$n 0.15 0.13 1 cmfb rsth pb" \
    "$n 0.3 0.13 1 fcn rstb vbp" \
    "$n 0.3 0.13 1 fcn rsth pgn" \
    "$n 0.3 0.13 1 fbn rstb vbn" \
    "$n 0.3 0.13 1 fbn rsth ngn" \
    "$n 0.3 0.13 1 fan rstb vcm" \
    "$n 0.3 0.13 1 fan rsth outn" \
    "$n 4 3 1 vss vss vss" \
    "$n 4 3 1 outp vbnc ndp" \
    "$n 4 3 1 outn vbnc ndn" \
    "$n 4 3 1 outn vbnc ndn" \
    "$n 4 3 1 outp vbnc ndp" \
    "$n 4 3 1 vss vss vss" \
    "$n 5 1 1 vss vss vss" \
    "$n 5 1 1 ndp ngp vss" \
    "$n 5 1 1 ndn ngn vss" \
    "$n 5 1 1 ndn ngn vss" \
    "$n 5 1 1 ndp ngp vss" \
    "$n 5 1 1 vss vss vss" \
]
set prow [list \
    "$p 0.3 0.13 1 rstb rst vdda" \
    "$p 0.3 0.13 1 rsth rstb vdda" \
    "$p 0.5 1 1 pb pb vdda" \
    "$p 0.3 2.5 1 vbp vbp vdda" \
    "$p 0.15 8 1 vbpc vbpc vdda" \
    "$p 0.5 1 1 vbn pb vdda" \
    "$p 0.5 1 1 vbnc pb vdda" \
    "$p 0.3 0.13 1 fcp rstb pgp" \
    "$p 0.3 0.13 1 fcp rsth vbp" \
    "$p 0.3 0.13 1 cmfb rstb pb" \
    "$p 0.3 0.13 1 fcn rsth vbp" \
    "$p 0.3 0.13 1 fcn rstb pgn" \
    "$p 4.5 1 4 sp cmfb vdda" \
    "$p 4 1 1 vdda vdda vdda" \
    "$p 4 1 1 outp vbpc pdp" \
    "$p 4 1 1 outn vbpc pdn" \
    "$p 4 1 1 outn vbpc pdn" \
    "$p 4 1 1 outp vbpc pdp" \
    "$p 4 1 1 vdda vdda vdda" \
    "$p 4 0.5 1 vdda vdda vdda" \
    "$p 4 0.5 1 pdp pgp sp" \
    "$p 4 0.5 1 pdn pgn sp" \
    "$p 4 0.5 1 pdn pgn sp" \
    "$p 4 0.5 1 pdp pgp sp" \
    "$p 4 0.5 1 pdp pgp sp" \
    "$p 4 0.5 1 pdn pgn sp" \
    "$p 4 0.5 1 pdn pgn sp" \
    "$p 4 0.5 1 pdp pgp sp" \
    "$p 4 0.5 1 vdda vdda vdda" \
]

# capacitors {w l top bottom}, first plate on TopMetal1; two rows in mirror order
set caprow1 [list \
    "11 11 vgp ngp" "11 11 vgp pgp" "3.2 3.2 outp cmfb" \
    "3.2 3.2 outn cmfb" "11 11 vgn pgn" "11 11 vgn ngn" ]
set caprow2 [list \
    "8.2 8.2 fap fbp" "8.2 8.2 fap fcp" "8.2 8.2 fan fcn" "8.2 8.2 fan fbn" ]

set ports {vgp vgn outp outn rst vcm ibn vdda vss}

# nets of each channel, in track order from the bottom
proc addnet {var net} {
    upvar $var l
    if {[lsearch -exact $l $net] < 0} {lappend l $net}
}
set chA {}
set chB {}
set chC {}
set chD {}
foreach d $nrow {
    lassign $d t w l nf nd ng ns
    addnet chA $nd; addnet chA $ns; addnet chB $ng
}
foreach d $prow {
    lassign $d t w l nf nd ng ns
    addnet chC $nd; addnet chC $ns; addnet chD $ng
}
foreach c [concat $caprow1 $caprow2] {
    lassign $c w l nt nb
    addnet chD $nt; addnet chD $nb
}
# vdda on the top track of D, next to the n-well ties
set chD [lsearch -all -inline -not -exact $chD vdda]
lappend chD vdda
# and on the top track of C, next to the n-well ties under the PMOS row
set chC [lsearch -all -inline -not -exact $chC vdda]
lappend chC vdda

# vss on the top track of A, next to the substrate ties
set chA [lsearch -all -inline -not -exact $chA vss]
lappend chA vss

# --- vertical plan ----------------------------------------------------------
set gap 0.6               ;# between device boxes
set yA0 -2.4             ;# top track of channel A, under the substrate ties
set yN 0.0               ;# NMOS diffusion bottom
set nmax 0; foreach d $nrow {set nmax [expr {max($nmax, [lindex $d 1])}]}
set pmax 0; foreach d $prow {set pmax [expr {max($pmax, [lindex $d 1])}]}
set yB0 [expr {$yN + $nmax + 1.0}]
set yC0 [expr {$yB0 + [llength $chB] * $track_pitch + 0.6}]
set yP  [expr {$yC0 + [llength $chC] * $track_pitch + 2.4}]
set yD0 [expr {$yP + $pmax + 1.0}]
array set tracky {}
set i 0
foreach net [lreverse $chA] {set tracky(A,$net) [expr {$yA0 - $i * $track_pitch}]; incr i}
set i 0
foreach net $chB {set tracky(B,$net) [expr {$yB0 + $i * $track_pitch}]; incr i}
set i 0
foreach net $chC {set tracky(C,$net) [expr {$yC0 + $i * $track_pitch}]; incr i}
set i 0
foreach net $chD {set tracky(D,$net) [expr {$yD0 + $i * $track_pitch}]; incr i}
set ytop [expr {$yD0 + ([llength $chD] - 1) * $track_pitch}]

# --- place the rows ---------------------------------------------------------
# placerow ROW DEVICES Y: the devices left to right from x = 0, their
# diffusion bottoms at Y; returns the x after the last
proc placerow {name devices y} {
    global row gap
    set row $name
    set x 0.0
    foreach d $devices {
        lassign $d t w l nf nd ng ns
        set x [expr {[mos $t $w $l $nf $x $y [list D $nd G $ng S $ns]] + $gap}]
    }
    return $x
}
set xrow [expr {max([placerow N $nrow $yN], [placerow P $prow $yP])}]

# --- stubs: Metal2 from each terminal to its track, via2 on the track --------
array set trackx {}
proc extend {key x} {
    global trackx
    if {![info exists trackx($key)]} {
        set trackx($key) [list $x $x]
    } else {
        lassign $trackx($key) a b
        set trackx($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}
set hw [expr {$stub_w / 2.0}]
foreach t $terms {
    lassign $t net x y ch
    set ty $tracky($ch,$net)
    if {$ty < $y} {
        rect metal2 [expr {$x - $hw}] [expr {$ty - 0.15}] [expr {$x + $hw}] $y
    } else {
        rect metal2 [expr {$x - $hw}] $y [expr {$x + $hw}] [expr {$ty + 0.15}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    extend "$ch,$net" $x
}

# --- ties -------------------------------------------------------------------
# Substrate ties just under the NMOS row on vss, the top track of A; n-well
# ties just under the PMOS row on vdda, the top track of C; n-well ties over
# channel D on vdda, its top track. Every device stands within 20 um of a
# tie of its own kind (LU.a, LU.b).
set xtie1 [expr {$xrow - 0.5}]
proc tierow {kind y} {
    global xtie1
    box values 0.2 [expr {$y + 0.2}] $xtie1 [expr {$y + 0.8}]
    paint [expr {$kind eq "p" ? "psc" : "nsc"}]
    box grow c 0.07
    paint [expr {$kind eq "p" ? "psd" : "nsd"}]
    box values 0 $y [expr {$xtie1 + 0.2}] [expr {$y + 1.0}]
    paint metal1
}
# a place for a tie's stub: clear of every stub of the channel where they
# all pass (all = 1), else of the stubs that land on the same track
proc clear {x ch net all} {
    global terms
    foreach t $terms {
        lassign $t tn tx ty tc
        if {$tc eq $ch && ($all || $tn eq $net) && abs($tx - $x) < 0.6} {return 0}
    }
    return 1
}
# stubs from a tie row at y to the track of net in channel ch, about every 8 um
proc tiestubs {y ch net all} {
    global xtie1 tracky hw
    set ty $tracky($ch,$net)
    set yv [expr {$y + 0.5}]
    for {set x0 1.0} {$x0 < $xtie1} {set x0 [expr {$x0 + 8.0}]} {
        set x $x0
        while {![clear $x $ch $net $all]} {set x [expr {$x + 0.2}]}
        if {$x >= $xtie1} break
        rect via1 [expr {$x - 0.1}] [expr {$yv - 0.1}] [expr {$x + 0.1}] [expr {$yv + 0.1}]
        rect metal2 [expr {$x - $hw}] [expr {min($ty, $yv) - 0.15}] [expr {$x + $hw}] [expr {max($ty, $yv) + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        extend "$ch,$net" $x
    }
}
set ptap0 [expr {$yN - 1.8}]
set ntap1 [expr {$yP - 1.8}]
set ntap0 [expr {$ytop + 1.0}]
tierow p $ptap0
tierow n $ntap1
tierow n $ntap0
tiestubs $ptap0 A vss 1
tiestubs $ntap1 C vdda 1
tiestubs $ntap0 D vdda 0
# one n-well over both n-tie rows, the PMOS row and channel D
rect nwell -0.6 [expr {$ntap1 - 0.6}] [expr {$xtie1 + 0.8}] [expr {$ntap0 + 1.6}]

# --- capacitors ---------------------------------------------------------------
# Each plate leaves at the lower edge: the bottom plate (Metal5) by a tab at
# the left with via4, the top plate (TopMetal1) by a 1.64 um tab at the right
# with TopVia1 and via4; Metal4 takes both down to their tracks in channel D.
set m4 {}
proc drop {net x ytop} {
    global tracky m4
    set ty $tracky(D,$net)
    rect metal4 [expr {$x - 0.12}] [expr {$ty - 0.15}] [expr {$x + 0.12}] $ytop
    rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    extend "D,$net" $x
    lappend m4 [list $net $x [expr {$ty - 0.15}] $ytop]
}
# x of a unit's bottom-plate and top-plate tabs, for its centre cx
proc captabs {cx w} {
    return [list [expr {$cx - $w / 2.0 + 0.6}] [expr {$cx + $w / 2.0 - 1.02}]]
}
array set capcell {}
proc cap {w l cx cy nt nb} {
    global capcell
    set key "$w $l"
    if {![info exists capcell($key)]} {
        box values -1000 -1000 -1000 -1000
        set p [sg13g2::cap_cmim_defaults]
        dict set p w $w
        dict set p l $l
        magic::gencell sg13g2::cap_cmim tmpcap {*}$p
        set capcell($key) [instance list celldef tmpcap]
        select cell tmpcap
        delete
    }
    box values $cx $cy $cx $cy
    getcell $capcell($key) child 0 0 parent $cx $cy
    lassign [captabs $cx $w] xb xt
    set yb [expr {$cy - $l / 2.0 - 0.6}]
    # bottom plate tab and via4
    rect metal5 [expr {$xb - 0.4}] [expr {$yb - 1.2}] [expr {$xb + 0.4}] [expr {$yb + 0.1}]
    rect via4 [expr {$xb - 0.1}] [expr {$yb - 0.9}] [expr {$xb + 0.1}] [expr {$yb - 0.7}]
    drop $nb $xb [expr {$yb - 0.6}]
    # top plate tab, TopVia1 and via4
    set yv [expr {$yb - 1.6}]
    rect metal6 [expr {$xt - 0.82}] [expr {$yv - 0.7}] [expr {$xt + 0.82}] [expr {$cy - $l / 2.0 + 1.0}]
    rect via5 [expr {$xt - 0.31}] [expr {$yv - 0.31}] [expr {$xt + 0.31}] [expr {$yv + 0.31}]
    rect via4 [expr {$xt - 0.1}] [expr {$yv - 0.1}] [expr {$xt + 0.1}] [expr {$yv + 0.1}]
    drop $nt $xt [expr {$yv + 0.2}]
}
set ycap [expr {$ntap0 + 1.0 + 3.4}]
set x 0.5
set hmax 0
foreach c $caprow1 {
    lassign $c w l nt nb
    cap $w $l [expr {$x + $w / 2.0 + 0.6}] [expr {$ycap + $l / 2.0}] $nt $nb
    set x [expr {$x + $w + 1.2 + 0.8}]
    set hmax [expr {max($hmax, $l)}]
}
set xcap $x
# the second row's plates drop past the first row: shift the row until
# no drop comes within 0.6 um of one of the first row's
set ycap [expr {$ycap + $hmax + 0.6 + 4.0}]
set xs {}
foreach d $m4 {lappend xs [lindex $d 1]}
for {set shift 0.0} {$shift < 6.0} {set shift [expr {$shift + 0.2}]} {
    set x [expr {0.5 + $shift}]
    set ok 1
    foreach c $caprow2 {
        lassign $c w l nt nb
        set cx [expr {$x + $w / 2.0 + 0.6}]
        foreach xd [captabs $cx $w] {
            foreach x1 $xs {if {abs($xd - $x1) < 0.6} {set ok 0}}
        }
        set x [expr {$x + $w + 1.2 + 1.4}]
    }
    if {$ok} break
}
set x [expr {0.5 + $shift}]
foreach c $caprow2 {
    lassign $c w l nt nb
    cap $w $l [expr {$x + $w / 2.0 + 0.6}] [expr {$ycap + $l / 2.0}] $nt $nb
    set x [expr {$x + $w + 1.2 + 1.4}]
}
set xcap [expr {max($xcap, $x)}]

# --- Metal4 columns joining each net's tracks in different channels ----------
set xcol [expr {max($xrow, $xcap) + 0.6}]
foreach net [lsort -unique [concat $chA $chB $chC $chD]] {
    set ys {}
    foreach ch {A B C D} {
        if {[info exists tracky($ch,$net)]} {lappend ys $tracky($ch,$net) $ch}
    }
    if {[llength $ys] < 4} continue
    set ylist {}
    foreach {y ch} $ys {
        lappend ylist $y
        rect via3 [expr {$xcol - 0.1}] [expr {$y - 0.1}] [expr {$xcol + 0.1}] [expr {$y + 0.1}]
        extend "$ch,$net" $xcol
    }
    set y1 [expr {[tcl::mathfunc::min {*}$ylist] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ylist] + 0.15}]
    rect metal4 [expr {$xcol - 0.12}] $y1 [expr {$xcol + 0.12}] $y2
    lappend m4 [list $net $xcol $y1 $y2]
    set xcol [expr {$xcol + $track_pitch}]
}

# --- tracks -------------------------------------------------------------------
set hw3 [expr {$track_w / 2.0}]
foreach key [array names trackx] {
    lassign [split $key ,] ch net
    lassign $trackx($key) a b
    if {$b - $a < 1.0} {set b [expr {$a + 1.0}]}
    set y $tracky($key)
    rect metal3 [expr {$a - 0.2}] [expr {$y - $hw3}] [expr {$b + 0.2}] [expr {$y + $hw3}]
}

# --- checks of the wiring plan --------------------------------------------------
# two Metal4 lines of different nets must not meet
foreach a $m4 {
    foreach b $m4 {
        lassign $a na xa ya1 ya2
        lassign $b nb xb yb1 yb2
        if {$na ne $nb && abs($xa - $xb) < 0.45 && $ya1 < $yb2 && $yb1 < $ya2} {
            error "Metal4 of $na and $nb meet at x $xa"
        }
    }
}

# --- ports, labelled on their tracks in the top cell -----------------------------
set i 1
foreach net $ports {
    foreach ch {D C B A} {
        if {[info exists tracky($ch,$net)]} break
    }
    lassign $trackx($ch,$net) a b
    set y $tracky($ch,$net)
    box values $a [expr {$y - 0.1}] [expr {$a + 0.2}] [expr {$y + 0.1}]
    label $net c metal3
    port make $i
    incr i
}

select top cell
puts "ovelta_ota: [box width] x [box height] um"
save ovelta_ota
gds write ovelta_ota.gds
cd $root
quit -noprompt
