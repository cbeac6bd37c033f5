# Ovelta FIR residue bank layout (cells/ovelta_fir.spice), drawn with the
# kit's Magic device generators. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ovelta_fir.tcl
# It writes build/layout/ovelta_fir.mag and .gds.
#
# Floor plan, bottom to top: channel A with the NMOS sources and drains;
# substrate ties (vss); the NMOS row; channel B with the NMOS gates; channel
# C with the PMOS sources and drains; n-well ties; the PMOS row; channel D
# with the PMOS gates; n-well ties; the capacitor array. In each channel
# every net has one Metal3 track, and each device terminal drops a Metal2
# stub straight onto its net's track. The switches of the P side stand at
# the left end of both rows and those of the N side in mirror order at the
# right, with the gate logic between them.
#
# Capacitor array: C_F, C1, C2a and C2b of both sides as 56 units of
# 4.4 x 4.4 um (each capacitor's trimmed last unit shorter) in 7 rows of 8,
# inside a ring of dummy units tied to vss. Every capacitor's units stand in
# pairs mirrored through the array's centre, the trimmed unit paired with a
# full one, so each capacitor's centroid is the array's centre; the pairs of
# the eight capacitors are dealt out from the centre so that each spreads
# over the whole array. Both plates of a unit leave at its lower edge
# (Metal5 bottom plate, TopMetal1 top plate) onto a channel of Metal3 tracks
# under the row, and Metal4 columns at the right join each net's tracks.

set root [pwd]
file mkdir build/layout
cd build/layout
# start from an empty cell: the last run's .mag names generated cells that
# live only in its GDS
file delete -force ovelta_fir.mag ovelta_fir.gds
set top ovelta_fir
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
# {type w l nf D G S name}, left to right; sizes as in cells/ovelta_fir.spice,
# the 6 um PMOS halves of the switches as two fingers of 3 um
set n {sg13_lv_nmos}
set p {sg13_lv_pmos}
set nrow [list \
    "$n 3 0.13 1 tp tsg vgp XTSp" \
    "$n 1 0.13 1 vgp rstg outp XRSp" \
    "$n 1 0.13 1 c1p w1g outp XWc1Np" \
    "$n 1 0.13 1 c2ap w2ag outp XWc2aNp" \
    "$n 1 0.13 1 c2bp w2bg outp XWc2bNp" \
    "$n 3 0.13 1 c1p s1g tn XS1p" \
    "$n 3 0.13 1 c2ap s2ag tp XSAp" \
    "$n 3 0.13 1 c2bp s2bg tp XSBp" \
    "$n 0.6 0.13 1 rsti rstg vss XNri" \
    "$n 0.3 0.13 1 tsb ts vss XNts1" \
    "$n 0.3 0.13 1 tsb rsti vss XNts2" \
    "$n 0.6 0.13 1 tsg tsb vss XNts4" \
    "$n 0.3 0.13 1 tsgi tsg vss XNtsi" \
    "$n 0.6 0.13 1 s1gb s1 s1x XNs11" \
    "$n 0.6 0.13 1 s1x tsgi vss XNs12" \
    "$n 0.3 0.13 1 s1g s1gb vss XNs13" \
    "$n 0.6 0.13 1 s2agb s2a s2ax XNs2a1" \
    "$n 0.6 0.13 1 s2ax tsgi vss XNs2a2" \
    "$n 0.3 0.13 1 s2ag s2agb vss XNs2a3" \
    "$n 0.6 0.13 1 s2bgb s2b s2bx XNs2b1" \
    "$n 0.6 0.13 1 s2bx tsgi vss XNs2b2" \
    "$n 0.3 0.13 1 s2bg s2bgb vss XNs2b3" \
    "$n 0.3 0.13 1 sonb s1g vss XNo1" \
    "$n 0.3 0.13 1 sonb s2ag vss XNo2" \
    "$n 0.3 0.13 1 sonb s2bg vss XNo3" \
    "$n 0.3 0.13 1 son sonb vss XNo4" \
    "$n 0.3 0.13 1 wnone w1g vss XNr3" \
    "$n 0.3 0.13 1 wnone w2ag vss XNr4" \
    "$n 0.3 0.13 1 wnone w2bg vss XNr5" \
    "$n 0.6 0.13 1 rstxb rst r4 XNr8" \
    "$n 0.6 0.13 1 r4 wnone vss XNr9" \
    "$n 0.6 0.13 1 r4 rstx vss XNr10" \
    "$n 0.3 0.13 1 rstx rstxb vss XNr2" \
    "$n 0.3 0.13 1 rstn rstx vss XNr6" \
    "$n 0.6 0.13 1 rstg rstn vss XNr7" \
    "$n 0.6 0.13 1 w1b w1 w1x XNw11" \
    "$n 0.6 0.13 1 w1x sonb vss XNw12" \
    "$n 0.3 0.13 1 w1g w1b vss XNw13" \
    "$n 0.6 0.13 1 w2ab w2a w2ax XNw2a1" \
    "$n 0.6 0.13 1 w2ax sonb vss XNw2a2" \
    "$n 0.3 0.13 1 w2ag w2ab vss XNw2a3" \
    "$n 0.6 0.13 1 w2bb w2b w2bx XNw2b1" \
    "$n 0.6 0.13 1 w2bx sonb vss XNw2b2" \
    "$n 0.3 0.13 1 w2bg w2bb vss XNw2b3" \
    "$n 3 0.13 1 c2bn s2bg tn XSBn" \
    "$n 3 0.13 1 c2an s2ag tn XSAn" \
    "$n 3 0.13 1 c1n s1g tp XS1n" \
    "$n 1 0.13 1 c2bn w2bg outn XWc2bNn" \
    "$n 1 0.13 1 c2an w2ag outn XWc2aNn" \
    "$n 1 0.13 1 c1n w1g outn XWc1Nn" \
    "$n 1 0.13 1 vgn rstg outn XRSn" \
    "$n 3 0.13 1 tn tsg vgn XTSn" \
    "$n 0.15 10 1 sdib tsgi vss XNsd" \
    "$n 0.3 0.13 1 sdone sdib vss XNsd1" \
    "$n 0.3 0.13 1 sdone w1g vss XNsd2" \
]
set prow [list \
    "$p 3 0.13 2 tp tsb vgp XTSPp" \
    "$p 2 0.13 1 vgp rstn outp XRSPp" \
    "$p 2 0.13 1 c1p w1b outp XWc1Pp" \
    "$p 2 0.13 1 c2ap w2ab outp XWc2aPp" \
    "$p 2 0.13 1 c2bp w2bb outp XWc2bPp" \
    "$p 3 0.13 2 c1p s1gb tn XS1pP" \
    "$p 3 0.13 2 c2ap s2agb tp XSApP" \
    "$p 3 0.13 2 c2bp s2bgb tp XSBpP" \
    "$p 0.15 2 1 rsti rstg vdda XPri" \
    "$p 1.2 0.13 1 tsx ts vdda XPts1" \
    "$p 1.2 0.13 1 tsb rsti tsx XPts2" \
    "$p 1.2 0.13 1 tsg tsb vdda XPts4" \
    "$p 0.6 0.13 1 tsgi tsg vdda XPtsi" \
    "$p 0.6 0.13 1 s1gb s1 vdda XPs11" \
    "$p 0.6 0.13 1 s1gb tsgi vdda XPs12" \
    "$p 0.6 0.13 1 s1g s1gb vdda XPs13" \
    "$p 0.6 0.13 1 s2agb s2a vdda XPs2a1" \
    "$p 0.6 0.13 1 s2agb tsgi vdda XPs2a2" \
    "$p 0.6 0.13 1 s2ag s2agb vdda XPs2a3" \
    "$p 0.6 0.13 1 s2bgb s2b vdda XPs2b1" \
    "$p 0.6 0.13 1 s2bgb tsgi vdda XPs2b2" \
    "$p 0.6 0.13 1 s2bg s2bgb vdda XPs2b3" \
    "$p 0.6 0.13 1 so1 s1g vdda XPo1" \
    "$p 0.6 0.13 1 so2 s2ag so1 XPo2" \
    "$p 0.6 0.13 1 sonb s2bg so2 XPo3" \
    "$p 0.6 0.13 1 son sonb vdda XPo4" \
    "$p 1.2 0.13 1 r1 w1g vdda XPr2" \
    "$p 1.2 0.13 1 r2 w2ag r1 XPr3" \
    "$p 1.2 0.13 1 wnone w2bg r2 XPr4" \
    "$p 0.6 0.13 1 rstxb rst vdda XPr5" \
    "$p 1.2 0.13 1 r3 wnone vdda XPr8" \
    "$p 1.2 0.13 1 rstxb rstx r3 XPr9" \
    "$p 0.6 0.13 1 rstx rstxb vdda XPr10" \
    "$p 0.6 0.13 1 rstn rstx vdda XPr6" \
    "$p 1.2 0.13 1 rstg rstn vdda XPr7" \
    "$p 0.6 0.13 1 w1b w1 vdda XPw11" \
    "$p 0.6 0.13 1 w1b sonb vdda XPw12" \
    "$p 0.6 0.13 1 w1g w1b vdda XPw13" \
    "$p 0.6 0.13 1 w2ab w2a vdda XPw2a1" \
    "$p 0.6 0.13 1 w2ab sonb vdda XPw2a2" \
    "$p 0.6 0.13 1 w2ag w2ab vdda XPw2a3" \
    "$p 0.6 0.13 1 w2bb w2b vdda XPw2b1" \
    "$p 0.6 0.13 1 w2bb sonb vdda XPw2b2" \
    "$p 0.6 0.13 1 w2bg w2bb vdda XPw2b3" \
    "$p 3 0.13 2 c2bn s2bgb tn XSBnP" \
    "$p 3 0.13 2 c2an s2agb tn XSAnP" \
    "$p 3 0.13 2 c1n s1gb tp XS1nP" \
    "$p 2 0.13 1 c2bn w2bb outn XWc2bPn" \
    "$p 2 0.13 1 c2an w2ab outn XWc2aPn" \
    "$p 2 0.13 1 c1n w1b outn XWc1Pn" \
    "$p 2 0.13 1 vgn rstn outn XRSPn" \
    "$p 3 0.13 2 tn tsb vgn XTSPn" \
    "$p 0.3 0.13 1 sdib tsgi vdda XPsd" \
    "$p 0.6 0.13 1 sdx sdib vdda XPsd1" \
    "$p 0.6 0.13 1 sdone w1g sdx XPsd2" \
]

set ports {tp tn vgp vgn outp outn ts rst s1 s2a s2b w1 w2a w2b son sdone vdda vss}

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
# vdda on the top tracks of C and D, next to the n-well ties
set chC [lsearch -all -inline -not -exact $chC vdda]
lappend chC vdda
addnet chD vdda
set chD [lsearch -all -inline -not -exact $chD vdda]
lappend chD vdda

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

# --- capacitor array ----------------------------------------------------------
# {w l top bottom}: each capacitor's units, full ones first, then the
# trimmed one (lengths as in cells/ovelta_fir.spice)
proc unitlist {nfull lastl top bottom} {
    set u {}
    for {set i 0} {$i < $nfull} {incr i} {lappend u [list 4.4 4.4 $top $bottom]}
    lappend u [list 4.4 $lastl $top $bottom]
    return $u
}
set caps [dict create \
    CFp  [unitlist 3 3.555 vgp outp]  CFn  [unitlist 3 3.555 vgn outn] \
    C1p  [unitlist 11 4.355 c1p vss]  C1n  [unitlist 11 4.355 c1n vss] \
    C2ap [unitlist 5 3.59 c2ap vss]  C2an [unitlist 5 3.59 c2an vss] \
    C2bp [unitlist 5 3.59 c2bp vss]  C2bn [unitlist 5 3.59 c2bn vss] ]
set ncol 8
set nrowc 7
# pairs of each capacitor: its trimmed unit with a full one, then full pairs
set pairs {}
dict for {name u} $caps {
    set np [expr {[llength $u] / 2}]
    for {set k 0} {$k < $np} {incr k} {
        set a [lindex $u end-[expr {2 * $k}]]
        set b [lindex $u end-[expr {2 * $k + 1}]]
        lappend pairs [list [expr {($k + 0.5) / $np}] $name $a $b]
    }
}
set pairs [lsort -real -index 0 $pairs]
# slots: positions (row, column) of the inner array with their mirror
# through the centre, nearest the centre first
set slots {}
for {set r 0} {$r < $nrowc} {incr r} {
    for {set c 0} {$c < $ncol} {incr c} {
        set mr [expr {$nrowc - 1 - $r}]
        set mc [expr {$ncol - 1 - $c}]
        if {$r * $ncol + $c < $mr * $ncol + $mc} {
            set d [expr {hypot($r - ($nrowc - 1) / 2.0, ($c - ($ncol - 1) / 2.0) * 1.5)}]
            lappend slots [list $d $r $c $mr $mc]
        }
    }
}
set slots [lsort -real -index 0 $slots]
if {[llength $slots] != [llength $pairs]} {error "[llength $pairs] pairs for [llength $slots] slots"}
# the array with its dummy ring: unit(r,c) over rows 0..nrowc+1, columns 0..ncol+1
array set unit {}
array set unitname {}
foreach s $slots pr $pairs {
    lassign $s d r c mr mc
    lassign $pr rank name a b
    set unit([expr {$r + 1}],[expr {$c + 1}]) $a
    set unit([expr {$mr + 1}],[expr {$mc + 1}]) $b
    set unitname([expr {$r + 1}],[expr {$c + 1}]) $name
    set unitname([expr {$mr + 1}],[expr {$mc + 1}]) $name
}
for {set r 0} {$r < $nrowc + 2} {incr r} {
    for {set c 0} {$c < $ncol + 2} {incr c} {
        if {![info exists unit($r,$c)]} {
            set unit($r,$c) [list 4.4 4.4 vss vss]
            set unitname($r,$c) dummy
        }
    }
}
# the reset-delay capacitor XCri (29 fF on rsti) takes the lower left corner,
# the sum-delay capacitors XCsd0 and XCsd1 (2 x 29 fF on sdib) the two
# lower right ones
set unit(0,0) [list 4.4 4.4 rsti vss]
set unitname(0,0) XCri
set unit(0,[expr {$ncol + 1}]) [list 4.4 4.4 sdib vss]
set unitname(0,[expr {$ncol + 1}]) XCsd0
set unit(0,$ncol) [list 4.4 4.4 sdib vss]
set unitname(0,$ncol) XCsd1
# centroid of each capacitor, weighted by unit area, from the array centre
dict for {name u} $caps {
    set sx 0; set sy 0; set sa 0
    foreach key [array names unitname] {
        if {$unitname($key) ne $name} continue
        lassign [split $key ,] r c
        set a [expr {[lindex $unit($key) 0] * [lindex $unit($key) 1]}]
        set sx [expr {$sx + $a * ($c - ($ncol + 1) / 2.0)}]
        set sy [expr {$sy + $a * ($r - ($nrowc + 1) / 2.0)}]
        set sa [expr {$sa + $a}]
    }
    puts [format "ovelta_fir: %-5s centroid %+.3f, %+.3f unit pitches from the centre" $name [expr {$sx / $sa}] [expr {$sy / $sa}]]
}

# Each row's channel lies under it: its tracks from 3.2 um under the row's
# capacitors down towards the row below, above that row's capacitors.
set xpitch 6.6           ;# 4.4 um units, 5.6 um plates, 1 um apart
set ypitch 9.2           ;# TopMetal1 tabs 1.64 um clear of the row below
set channels {A B C D}
set ybase [expr {$ntap0 + 1.0 + 3.2 + 10 * $track_pitch}]
for {set r 0} {$r < $nrowc + 2} {incr r} {
    set ch R$r
    lappend channels $ch
    set nets {}
    for {set c 0} {$c < $ncol + 2} {incr c} {
        lassign $unit($r,$c) w l nt nb
        addnet nets $nt; addnet nets $nb
    }
    if {[llength $nets] > 10} {error "row $r needs [llength $nets] tracks"}
    set yr [expr {$ybase + $r * $ypitch}]
    set i 0
    foreach net $nets {set tracky($ch,$net) [expr {$yr - 3.2 - $i * $track_pitch}]; incr i}
}

set m4 {}
proc drop {ch net x ytop} {
    global tracky m4
    set ty $tracky($ch,$net)
    rect metal4 [expr {$x - 0.12}] [expr {$ty - 0.15}] [expr {$x + 0.12}] $ytop
    rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    extend "$ch,$net" $x
    lappend m4 [list $net $x [expr {$ty - 0.15}] $ytop]
}
array set capcell {}
# cap W L X YB CH TOP BOTTOM: a unit with its MIM's lower left corner at
# (X, YB); the bottom plate leaves by a Metal5 tab at the left with via4,
# the top plate by a 1.64 um TopMetal1 tab at the right with TopVia1 and via4
proc cap {w l x0 y0 ch nt nb} {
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
    set cx [expr {$x0 + $w / 2.0}]
    set cy [expr {$y0 + $l / 2.0}]
    box values $cx $cy $cx $cy
    getcell $capcell($key) child 0 0 parent $cx $cy
    set yb [expr {$y0 - 0.6}]
    set xb [expr {$x0 + 0.6}]
    rect metal5 [expr {$xb - 0.4}] [expr {$yb - 1.2}] [expr {$xb + 0.4}] [expr {$yb + 0.1}]
    rect via4 [expr {$xb - 0.1}] [expr {$yb - 0.9}] [expr {$xb + 0.1}] [expr {$yb - 0.7}]
    drop $ch $nb $xb [expr {$yb - 0.6}]
    set xt [expr {$x0 + $w - 1.02}]
    set yv [expr {$yb - 1.6}]
    rect metal6 [expr {$xt - 0.82}] [expr {$yv - 0.7}] [expr {$xt + 0.82}] [expr {$y0 + 1.0}]
    rect via5 [expr {$xt - 0.31}] [expr {$yv - 0.31}] [expr {$xt + 0.31}] [expr {$yv + 0.31}]
    rect via4 [expr {$xt - 0.1}] [expr {$yv - 0.1}] [expr {$xt + 0.1}] [expr {$yv + 0.1}]
    drop $ch $nt $xt [expr {$yv + 0.2}]
}
for {set r 0} {$r < $nrowc + 2} {incr r} {
    for {set c 0} {$c < $ncol + 2} {incr c} {
        lassign $unit($r,$c) w l nt nb
        cap $w $l [expr {1.0 + $c * $xpitch}] [expr {$ybase + $r * $ypitch}] R$r $nt $nb
    }
}
set xcap [expr {1.0 + ($ncol + 2) * $xpitch}]

# --- Metal4 columns joining each net's tracks in different channels ----------
set xcol [expr {max($xrow, $xcap) + 0.6}]
set allnets {}
foreach key [array names tracky] {addnet allnets [lindex [split $key ,] 1]}
foreach net [lsort $allnets] {
    set ys {}
    foreach ch $channels {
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
    set found 0
    foreach ch $channels {
        if {[info exists trackx($ch,$net)]} {set found 1; break}
    }
    if {!$found} {error "port $net has no track"}
    lassign $trackx($ch,$net) a b
    set y $tracky($ch,$net)
    box values $a [expr {$y - 0.1}] [expr {$a + 0.2}] [expr {$y + 0.1}]
    label $net c metal3
    port make $i
    incr i
}

select top cell
puts "ovelta_fir: [box width] x [box height] um"
save ovelta_fir
gds write ovelta_fir.gds
cd $root
quit -noprompt
