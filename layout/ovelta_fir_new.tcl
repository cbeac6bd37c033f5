# Ovelta FIR residue bank layout (cells/ovelta_fir.spice), drawn along its
# signal with the kit's Magic device generators. Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ovelta_fir_new.tcl
# It writes $::env(FIR_OUT)/ovelta_fir.mag and .gds (default build/layout).
#
# State: this script draws the capacitor array with its straps and dummy
# ring (DRC clean alone, 63.2 x 85.4 um); the band's switches, their ties and
# the gate logic are not drawn yet, so it does not yet replace
# layout/ovelta_fir.tcl. The ring's XCri and XCsd0/1 units are still plain
# dummies, and the two columns of a capacitor are not yet joined in the band.
#
# Floor plan: the capacitor array in two halves, the N side below and the P
# side above a middle band that holds the switches, where the top nodes and
# virtual grounds of both sides run mirrored and short. Each half has eight
# columns in the order C2b C1 C2a C_F | C_F C2a C1 C2b, so each capacitor of
# a side stands in two columns mirrored about the array's centre line and
# all four capacitors share one x centroid. A column's units stand at a 5 um
# pitch on one Metal5 bottom plate (VSS, or the output under C_F), their
# TopMetal1 top plates joined by one straight TopMetal1 strap that ends in
# the band, at the capacitor's write and sum switches. Short columns start
# one or two sites off the band (the strap crosses the empty sites) so that
# every capacitor of a half has its centroid on the same row: C1 rows 0 to
# 5, C2a and C2b rows 1 to 3 in the left column and 2 to 4 in the right, C_F
# rows 2 and 3. A ring of dummy units (top and bottom plate on VSS) closes
# the array; XCri and XCsd0/1 take ring units.
#
# Pitches: within a column 5 um (the 5.6 um Metal5 plates of one net
# overlap, the TopMetal1 plates are strapped); between columns 5.7 um
# (TopMetal1 of different nets 1.64 um apart, TM1.b), 6.2 um next to C_F
# (wide Metal5 of different nets 0.6 um apart, M5.f).

set root [pwd]
set out [expr {[info exists ::env(FIR_OUT)] ? $::env(FIR_OUT) : "build/layout"}]
file mkdir $out
cd $out
file delete -force ovelta_fir.mag ovelta_fir.gds
set top ovelta_fir
load $top -silent
box values 0 0 0 0

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# --- capacitor units ------------------------------------------------------------
array set capcell {}
# unit W L X Y: a unit with its MIM centred on (X, Y); returns nothing. The
# generator's cell: Metal5 plate 0.6 um round the MIM, TopMetal1 plate 0.2 um
# inside it.
proc unit {w l x y} {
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
    box values $x $y $x $y
    getcell $capcell($key) child 0 0 parent $x $y
}

# --- array plan -------------------------------------------------------------------
set py 5.0        ;# row pitch in a column
set pyr 5.7       ;# from a column's last row to the ring row
set band 14.0     ;# band height between the halves' first rows (MIM edges)
# columns left to right: {name units_in_col first_row trimmed_l}; the
# trimmed unit (shorter l) of a capacitor stands at the far end of its
# left column
set cols {
    {C2b 3 1 3.59} {C1 6 0 4.355} {C2a 3 1 3.59} {CF 2 2 3.555}
    {CF 2 2 0} {C2a 3 2 0} {C1 6 0 0} {C2b 3 2 0}
}
# x of each column's centre, and of the ring columns
set xs {}
set x 0.0
set prev dummy
foreach c [concat {{dummy}} $cols {{dummy}}] {
    set name [lindex $c 0]
    if {[llength $xs] > 0} {
        set x [expr {$x + (($name eq "CF") != ($prev eq "CF") ? 6.2 : ($name eq "CF" ? 5.0 : 5.7))}]
    }
    lappend xs $x
    set prev $name
}
# nets of a capacitor on each side: {top bottom}
set nets [dict create \
    p,CF {vgp outp} p,C1 {c1p vss} p,C2a {c2ap vss} p,C2b {c2bp vss} \
    n,CF {vgn outn} n,C1 {c1n vss} n,C2a {c2an vss} n,C2b {c2bn vss}]

# y of row r's MIM centre in a half; side p above the band (s = +1), n below
proc rowy {s r} {
    global band py
    return [expr {$s * ($band / 2.0 + 2.2 + $r * $py)}]
}

array set cen {}
foreach side {p n} s {1 -1} {
    set ci 1
    foreach c $cols {
        lassign $c name nu r0 lt
        set xc [lindex $xs $ci]
        lassign [dict get $nets $side,$name] nt nb
        for {set k 0} {$k < $nu} {incr k} {
            set r [expr {$r0 + $k}]
            set l 4.4
            if {$k == $nu - 1 && $lt > 0} {set l $lt}
            # a short unit keeps its edge towards the band in line
            set yc [expr {[rowy $s $r] - $s * (4.4 - $l) / 2.0}]
            unit 4.4 $l $xc $yc
            set yend [expr {$yc + $s * ($l / 2.0 - 0.2)}]
            lappend cen($side,$name) [expr {4.4 * $l}] $xc $yc
        }
        # strap: TopMetal1 as wide as the units' plates, from the band's
        # edge over the column to its last unit's far edge
        # (1.64 um wide over the empty sites, where it has no plate to join)
        set yb [expr {$s * $band / 2.0}]
        set yu [expr {[rowy $s $r0] - $s * 2.0}]
        rect metal6 [expr {$xc - 0.82}] [expr {min($yb, $yu)}] [expr {$xc + 0.82}] [expr {max($yb, $yu)}]
        rect metal6 [expr {$xc - 2.0}] [expr {min($yu, $yend)}] [expr {$xc + 2.0}] [expr {max($yu, $yend)}]
        box values [expr {$xc - 0.5}] [expr {$yb - $s * 0.5}] [expr {$xc + 0.5}] $yb
        label $nt c metal6
        # C_F's two columns: one strap over both (no 1 um notch between)
        if {$name eq "CF" && $ci == 4} {
            set yfar [expr {[rowy $s 3] + $s * 2.0}]
            rect metal6 [expr {$xc + 2.0}] [expr {min($yu, $yfar)}] [expr {$xc + 3.0}] [expr {max($yu, $yfar)}]
        }
        incr ci
    }
}

# bottom plates: one VSS sheet over each half with its ring, C_F's two
# columns on their own sheet (the output) in a window 0.6 um clear (M5.f)
set xl [expr {[lindex $xs 0] - 2.8}]
set xr [expr {[lindex $xs end] + 2.8}]
set xf1 [lindex $xs 4]
set xf2 [lindex $xs 5]
foreach side {p n} s {1 -1} {
    set y0 [expr {$s * ($band / 2.0 - 0.6)}]
    set y1 [expr {[rowy $s 5] + $s * ($pyr + 2.8)}]
    rect metal5 $xl [expr {min($y0, $y1)}] $xr [expr {max($y0, $y1)}]
    set yf1 [expr {[rowy $s 2] - $s * 2.8}]
    set yf2 [expr {[rowy $s 3] + $s * 2.8}]
    set yw [expr {$yf2 + $s * 0.6}]
    box values [expr {$xf1 - 3.4}] [expr {min($y0, $yw)}] [expr {$xf2 + 3.4}] [expr {max($y0, $yw)}]
    erase metal5
    rect metal5 [expr {$xf1 - 2.8}] [expr {min($yf1, $yf2)}] [expr {$xf2 + 2.8}] [expr {max($yf1, $yf2)}]
}

# centroids, from the array's centre line (x) and each half's middle row (y)
set xmid [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
foreach side {p n} s {1 -1} {
    set ymid [expr {$s * [rowy 1 2.5]}]
    foreach name {CF C1 C2a C2b} {
        set sa 0; set sx 0; set sy 0
        foreach {a xc yc} $cen($side,$name) {
            set sa [expr {$sa + $a}]
            set sx [expr {$sx + $a * ($xc - $xmid)}]
            set sy [expr {$sy + $a * ($yc - $ymid)}]
        }
        puts [format "ovelta_fir: %s side %-3s centroid %+.3f, %+.3f um from the half's centre" $side $name [expr {$sx / $sa}] [expr {$sy / $sa}]]
    }
}

# --- dummy ring -----------------------------------------------------------------------
# a ring row beyond each half's row 5 and a ring column at each end, on VSS:
# their top plates joined in TopMetal1 and taken down to the Metal5 sheet by
# TopVia1 beyond the ring row's ends
foreach side {p n} s {1 -1} {
    set yr [expr {[rowy $s 5] + $s * $pyr}]
    foreach xc $xs {unit 4.4 4.4 $xc $yr}
    rect metal6 [expr {$xl - 3.0}] [expr {$yr - 2.0}] [expr {$xr + 3.0}] [expr {$yr + 2.0}]
    rect metal5 [expr {$xl - 3.0}] [expr {$yr - 2.0}] [expr {$xr + 3.0}] [expr {$yr + 2.0}]
    foreach xv [list [expr {$xl - 1.6}] [expr {$xr + 1.6}]] {
        rect via5 [expr {$xv - 0.9}] [expr {$yr - 1.4}] [expr {$xv + 0.9}] [expr {$yr + 1.4}]
    }
    foreach xc [list [lindex $xs 0] [lindex $xs end]] {
        for {set r 0} {$r <= 5} {incr r} {unit 4.4 4.4 $xc [rowy $s $r]}
        set y0 [expr {[rowy $s 0] - $s * 2.0}]
        rect metal6 [expr {$xc - 2.0}] [expr {min($y0, $yr)}] [expr {$xc + 2.0}] [expr {max($y0, $yr)}]
    }
}

select top cell
set bb [box values]
puts [format "ovelta_fir: %.2f x %.2f um" [box width] [box height]]
save ovelta_fir
gds write ovelta_fir.gds
cd $root
quit -noprompt
