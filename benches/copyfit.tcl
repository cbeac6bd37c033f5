# Line fit of the residue copy, held = 8 g r + o, for each write cap
#
# Reads copy_points.txt (written by benches/copy.sp in its run folder, or
# --file): a header line, then one line a copy, "CAP R HELD" with the cap's
# name (c1, c2), the residue r and the held delta in volts. The copy's
# nominal gain is C_dac/C_F = 8, so g is the copy gain as a share of it and
# o the offset of the held delta. --nominal gives the gain of each cap at tt
# with nominal devices, in the caps' order (c1,c2).
# Prints, for each cap, g_CAP, o_CAP_mv and res_CAP_mv (the worst distance
# of a held delta from its line), then the worst of the caps:
#   g_dev_pct  distance of g from its nominal, percent, signed, the larger
#              in magnitude;
#   o_abs_mv   the larger |o|;
#   res_mv     the larger residual;
#   o_dc_pct   the DC shift that the larger offset gives the output, about
#              o/8 at the top node, as a share of the span 2 vref
#              (SIGNOFF_VREF, as the dc bench's err_pct), signed.

proc fail {message} {
    puts stderr "copyfit: $message"
    exit 1
}

source [file join [file dirname [info script]] wavetable.tcl]

set options [dict create]
if {[llength $argv] % 2 != 0} {
    fail "options come in pairs: $argv"
}
foreach {name value} $argv {
    switch -- $name {
        --nominal - --file { dict set options $name $value }
        default { fail "unknown option $name" }
    }
}
if {![dict exists $options --nominal]} {
    fail "missing option --nominal"
}
set caps {c1 c2}
set nominals [split [dict get $options --nominal] ,]
if {[llength $nominals] != [llength $caps]} {
    fail "--nominal needs [llength $caps] gains, got '[dict get $options --nominal]'"
}
foreach cap $caps value $nominals {
    if {![is_number $value] || $value <= 0} {
        fail "nominal gain of $cap is '$value', expected a positive number"
    }
    set nominal($cap) [expr {double($value)}]
}

if {![info exists env(SIGNOFF_VREF)] || ![is_number $env(SIGNOFF_VREF)] || $env(SIGNOFF_VREF) <= 0} {
    fail "SIGNOFF_VREF is unset or not a positive number"
}
set span [expr {2.0 * $env(SIGNOFF_VREF)}]

if {[dict exists $options --file]} {
    set path [dict get $options --file]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) copy_points.txt]
} else {
    fail "no --file given and SIGNOFF_DIR is unset"
}
if {[catch {open $path r} channel]} {
    fail "cannot read $path"
}
set lines [split [string trim [read $channel]] \n]
close $channel
if {[llength $lines] < 1 || [lindex $lines 0] ne "cap r held_v"} {
    fail "$path does not start with the header 'cap r held_v'"
}
foreach cap $caps {
    set points($cap) {}
}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 3} {
        fail "line $number of $path has [llength $words] fields: '$line'"
    }
    lassign $words cap r held
    if {$cap ni $caps} {
        fail "line $number of $path names cap '$cap'"
    }
    if {![is_number $r] || ![is_number $held]} {
        fail "line $number of $path is not numeric: '$line'"
    }
    lappend points($cap) [list [expr {double($r)}] [expr {double($held)}]]
}

set g_dev 0.0
set o_worst 0.0
set o_abs 0.0
set res_worst 0.0
foreach cap $caps {
    set n [llength $points($cap)]
    if {$n < 3} {
        fail "$cap has $n copies in $path, at least 3 are needed for a line"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points($cap) {
        lassign $point r held
        set x [expr {8.0 * $r}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $held}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $held}]
    }
    set det [expr {$n * $sxx - $sx * $sx}]
    if {$det <= 1e-12 * $n * $sxx} {
        fail "the residues of $cap do not span a line"
    }
    set g [expr {($n * $sxy - $sx * $sy) / $det}]
    set o [expr {($sy - $g * $sx) / $n}]
    set res 0.0
    foreach point $points($cap) {
        lassign $point r held
        set distance [expr {abs($held - $g * 8.0 * $r - $o)}]
        if {$distance > $res} {
            set res $distance
        }
    }
    set dev [expr {100.0 * ($g / $nominal($cap) - 1.0)}]
    puts [format "g_%s = %.6g" $cap $g]
    puts [format "o_%s_mv = %.6g" $cap [expr {1000.0 * $o}]]
    puts [format "res_%s_mv = %.6g" $cap [expr {1000.0 * $res}]]
    if {abs($dev) > abs($g_dev)} {
        set g_dev $dev
    }
    if {abs($o) > $o_abs} {
        set o_abs [expr {abs($o)}]
        set o_worst $o
    }
    if {$res > $res_worst} {
        set res_worst $res
    }
}
puts [format "g_dev_pct = %.6g" $g_dev]
puts [format "o_abs_mv = %.6g" [expr {1000.0 * $o_abs}]]
puts [format "res_mv = %.6g" [expr {1000.0 * $res_worst}]]
puts [format "o_dc_pct = %.6g" [expr {100.0 * $o_worst / 8.0 / $span}]]
