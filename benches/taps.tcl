# Tap check of the converter's sums

proc fail {message} {
    puts stderr "taps: $message"
    exit 1
}

source [file join [file dirname [info script]] wavetable.tcl]

# Set design taps and capacitors in units
# c2 = cos^2(theta), c1 = 2 c2. C_T counts the estimated top-node parasitic
# of 0.8 units; the split into copy and sum parts uses these values.
set c2 0.99475
set c1 [expr {2.0 * $c2}]
set unit_top 32.8
set unit_c1 11.99
set unit_c2 5.82

# Read options
set options [dict create]
if {[llength $argv] % 2 != 0} {
    fail "options come in pairs: $argv"
}
foreach {name value} $argv {
    switch -- $name {
        --first - --sums - --file { dict set options $name $value }
        default { fail "unknown option $name" }
    }
}
foreach name {--first --sums} {
    if {![dict exists $options $name]} {
        fail "missing option $name"
    }
}
set first [dict get $options --first]
set sums [dict get $options --sums]
if {![string is integer -strict $first] || $first < 2} {
    fail "--first must be an integer of at least 2, got '$first'"
}
if {![string is integer -strict $sums] || $sums < 1} {
    fail "--sums must be a positive integer, got '$sums'"
}

# Read supply
if {![info exists env(SIGNOFF_VDD)] || ![is_number $env(SIGNOFF_VDD)] || $env(SIGNOFF_VDD) <= 0} {
    fail "SIGNOFF_VDD is unset or not a positive number"
}
set vdd [expr {double($env(SIGNOFF_VDD))}]

if {[dict exists $options --file]} {
    set path [dict get $options --file]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) taps.dat]
} else {
    fail "no --file given and SIGNOFF_DIR is unset"
}

# Read waveform table
lassign [read_table $path 2 two] header rows
set names {tp tn ts clkc tsb s1 s2a s2b c1p c1n c2ap c2an c2bp c2bn sdone}
if {![regexp -nocase {^time$} [lindex $header 0]]} {
    fail "first column of $path is '[lindex $header 0]', expected time"
}
foreach name $names {
    set found {}
    for {set index 1} {$index < [llength $header]} {incr index} {
        if {[regexp -nocase "^v\\((\[^()\]*\\.)?${name}\\)\$" [lindex $header $index]]} {
            lappend found $index
        }
    }
    if {[llength $found] != 1} {
        fail "header of $path has [llength $found] columns for $name, expected 1"
    }
    set column($name) [lindex $found 0]
}
puts "read [llength $rows] rows from $path"

# Find crossings of a level
proc crossings {rows column level direction} {
    set times {}
    set previous ""
    foreach row $rows {
        set v1 [lindex $row $column]
        if {$previous ne ""} {
            set v0 [lindex $previous $column]
            set up [expr {$v0 < $level && $v1 >= $level}]
            set down [expr {$v0 >= $level && $v1 < $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set t0 [lindex $previous 0]
                set t1 [lindex $row 0]
                lappend times [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
        }
        set previous $row
    }
    return $times
}

# Take a differential value
proc differential {rows plus minus time} {
    return [expr {[value_at $rows $plus $time] - [value_at $rows $minus $time]}]
}

# Find sampling edges, sum ends, comparator clocks and top-switch closings
# ts falls once a conversion, at the sampling edge, where the top nodes still
# sit on the virtual grounds. The FIR cell's sdone rises once a conversion,
# at the end of the sum: the logic opens the sum switches and the sampler
# and puts the trial code on the plates after it, while C1 and C2 are still
# on the top nodes as it crosses half the supply, so the step is read there.
# The comparator clock then rises five times, once a bit. The residue is read as the top switch's p gate tsb first falls
# through 90% of the supply after the sampling edge, before the switch's
# gates have coupled more than a tenth of their swing into the top nodes:
# the FIR cell holds the top switch open until the last plates have
# settled, and the copy starts after it. A closing by ts (the clock rise, or
# a skipped copy) carries no copied residue.
set half [expr {$vdd / 2.0}]
set samples [crossings $rows $column(ts) $half fall]
set clocks [crossings $rows $column(clkc) $half rise]
set sum_ends [crossings $rows $column(sdone) $half rise]
set closings [crossings $rows $column(tsb) [expr {0.9 * $vdd}] fall]
set ts_rises [crossings $rows $column(ts) [expr {0.1 * $vdd}] rise]
set end_time [lindex $rows end 0]
set last [expr {$first + $sums - 1}]
if {[llength $samples] < $last + 1} {
    fail "found [llength $samples] sampling edges, need conversions 0 to $last"
}
puts "found [llength $samples] sampling edges, [llength $sum_ends] sum ends, [llength $clocks] comparator clocks and [llength $closings] top-switch closings"

# Times of a list inside an interval
proc inside {times start stop} {
    set found {}
    foreach time $times {
        if {$time > $start && $time < $stop} {
            lappend found $time
        }
    }
    return $found
}

for {set k 0} {$k <= $last} {incr k} {
    set start [lindex $samples $k]
    set stop [expr {$k + 1 < [llength $samples] ? [lindex $samples [expr {$k + 1}]] : $end_time}]
    set inside [inside $clocks $start $stop]
    set track($k) [differential $rows $column(tp) $column(tn) $start]
    if {$k >= $first} {
        set ends [inside $sum_ends $start $stop]
        if {[llength $ends] < 1} {
            fail "conversion $k has no sdone rise (sum end) after its sampling edge"
        }
        set sum_time($k) [lindex $ends 0]
    }
    if {$k <= $last - 1} {
        if {$k + 1 >= [llength $samples]} {
            fail "conversion $k does not end before the data"
        }
        set closing [inside $closings $start $stop]
        if {[llength $inside] < 1} {
            fail "conversion $k has no comparator clock after its sampling edge"
        }
        set commands [inside $ts_rises $start $stop]
        if {[llength $closing] < 1 || ([llength $commands] > 0 && [lindex $closing 0] >= [lindex $commands 0])} {
            fail "conversion $k has no top-switch closing for a copy, before ts rises, after its sampling edge"
        }
        if {[lindex $closing 0] < [lindex $inside end]} {
            fail "conversion $k closes its top switch before its last comparator clock"
        }
        set residue($k) [expr {[differential $rows $column(tp) $column(tn) [lindex $closing 0]] - $track($k)}]
        puts [format "residue%d_mv = %.6g" $k [expr {1e3 * $residue($k)}]]
    }
}

# Check logic levels of a sum
proc level {rows column time vdd} {
    set value [value_at $rows $column $time]
    if {$value >= 0.8 * $vdd} {
        return 1
    } elseif {$value <= 0.2 * $vdd} {
        return 0
    }
    return -1
}

# Compare each step with the taps
# The norm c1 |r[n-1]| + c2 |r[n-2]| is the step's size when the two residues
# have opposite signs, and it stays away from zero where c1 r[n-1] and
# c2 r[n-2] nearly cancel. The held deltas on C1 and the summed C2 half give
# the step that ideal charge sharing of the design capacitors would make; it
# splits the error into a copy part and a sum part.
set total [expr {$unit_top + $unit_c1 + $unit_c2}]
set worst 0.0
set worst_copy 0.0
set worst_sum 0.0
for {set n $first} {$n <= $last} {incr n} {
    set time $sum_time($n)
    set start [lindex $samples $n]
    set on1 [level $rows $column(s1) $time $vdd]
    set on2a [level $rows $column(s2a) $time $vdd]
    set on2b [level $rows $column(s2b) $time $vdd]
    if {$on1 < 0 || $on2a < 0 || $on2b < 0} {
        fail [format "conversion %d: a sum control is between logic levels at %.6g s" $n $time]
    }
    if {$on1 != 1 || $on2a + $on2b != 1} {
        fail "conversion $n: sum of C1 $on1, C2a $on2a, C2b $on2b, expected C1 and one C2 half"
    }
    set side [expr {$on2a ? "a" : "b"}]
    set step [expr {[differential $rows $column(tp) $column(tn) $time] - $track($n)}]
    set previous $residue([expr {$n - 1}])
    set older $residue([expr {$n - 2}])
    set expected [expr {$c1 * $previous - $c2 * $older}]
    set norm [expr {$c1 * abs($previous) + $c2 * abs($older)}]
    if {$norm <= 0.0} {
        fail "conversion $n: residues of conversions [expr {$n - 2}] and [expr {$n - 1}] are both zero"
    }
    set delta1 [differential $rows $column(c1p) $column(c1n) $start]
    set delta2 [differential $rows $column(c2${side}p) $column(c2${side}n) $start]
    set shared [expr {(-$unit_c1 * $delta1 + $unit_c2 * $delta2) / $total}]
    set error_pct [expr {100.0 * abs($step - $expected) / $norm}]
    set copy_pct [expr {100.0 * abs($shared - $expected) / $norm}]
    set sum_pct [expr {100.0 * abs($step - $shared) / $norm}]
    puts "conversion $n: C1 and C2$side summed"
    puts [format "step%d_mv = %.6g" $n [expr {1e3 * $step}]]
    puts [format "expected%d_mv = %.6g" $n [expr {1e3 * $expected}]]
    puts [format "shared%d_mv = %.6g" $n [expr {1e3 * $shared}]]
    puts [format "tap_err%d_pct = %.6g" $n $error_pct]
    if {$error_pct > $worst} {
        set worst $error_pct
    }
    if {$copy_pct > $worst_copy} {
        set worst_copy $copy_pct
    }
    if {$sum_pct > $worst_sum} {
        set worst_sum $sum_pct
    }
}
puts [format "copy_err_pct = %.6g" $worst_copy]
puts [format "sum_err_pct = %.6g" $worst_sum]
puts [format "tap_err_pct = %.6g" $worst]
