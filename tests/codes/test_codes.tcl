# Tests of the code level measurement

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches codes.tcl]
set cases [file join $root tests cases codes]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary codes_test_[pid]]
file mkdir $scratch
source [file join $root tests testlib.tcl]

# Run the script with supply and reference set
proc run_codes {arguments {environment {}}} {
    global script
    return [run_script $script $arguments {SIGNOFF_VDD 1.2 SIGNOFF_VREF 1.0} $environment]
}

# Write a table of dvalid pulses
# Each conversion raises dvalid at its clk rise for 250 ns, and the bits move
# on the same 0.2 ns edge, so only a sample away from the edges reads them.
proc write_codes {path codes {vdd 1.2} {runt 0.0}} {
    set channel [open $path w]
    puts $channel " time v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)"
    set previous 0
    set points [list [list 0.0 0.0 0]]
    set index 1
    foreach code $codes {
        set rise [expr {$index * 1e-6}]
        lappend points [list $rise 0.0 $previous] [list [expr {$rise + 0.2e-9}] $vdd $code]
        lappend points [list [expr {$rise + 250e-9}] $vdd $code] [list [expr {$rise + 250.2e-9}] 0.0 $code]
        if {$runt > 0.0} {
            lappend points [list [expr {$rise + 500e-9}] 0.0 $code] [list [expr {$rise + 500.2e-9}] $runt $code]
            lappend points [list [expr {$rise + 600e-9}] $runt $code] [list [expr {$rise + 600.2e-9}] 0.0 $code]
        }
        set previous $code
        incr index
    }
    foreach point $points {
        lassign $point time dvalid code
        set line [format " %.8e %.8e" $time $dvalid]
        foreach weight {16 8 4 2 1} {
            append line [format " %.8e" [expr {($code & $weight) ? $vdd : 0.0}]]
        }
        puts $channel $line
    }
    close $channel
}

# Write a table with given edge times
# Cycle k (from 1) changes dout at k us + dout_at, raises dvalid at
# k us + rise_at and drops it at k us + fall_at, all in seconds; each edge
# takes 0.2 ns. A list of one value holds for every cycle. The table ends at
# end, where a pulse may still be high.
proc write_timed {path codes dout_at rise_at fall_at end {vdd 1.2}} {
    set dvalid [list [list 0.0 0.0]]
    set bits {}
    foreach weight {16 8 4 2 1} {
        dict set bits $weight [list [list 0.0 0.0]]
    }
    set previous 0
    set index 0
    foreach code $codes {
        set base [expr {($index + 1) * 1e-6}]
        foreach name {dout_at rise_at fall_at} {
            set list [set $name]
            set $name.now [lindex $list [expr {[llength $list] == 1 ? 0 : $index}]]
        }
        set change [expr {$base + ${dout_at.now}}]
        set rise [expr {$base + ${rise_at.now}}]
        set fall [expr {$base + ${fall_at.now}}]
        lappend dvalid [list $rise 0.0] [list [expr {$rise + 0.2e-9}] $vdd]
        lappend dvalid [list $fall $vdd] [list [expr {$fall + 0.2e-9}] 0.0]
        foreach weight {16 8 4 2 1} {
            set old [expr {($previous & $weight) ? $vdd : 0.0}]
            set new [expr {($code & $weight) ? $vdd : 0.0}]
            if {$old != $new} {
                dict lappend bits $weight [list $change $old] [list [expr {$change + 0.2e-9}] $new]
            }
        }
        set previous $code
        incr index
    }
    set times [list $end]
    foreach signal [list $dvalid {*}[dict values $bits]] {
        foreach point $signal {
            if {[lindex $point 0] < $end} {
                lappend times [lindex $point 0]
            }
        }
    }
    set channel [open $path w]
    puts $channel " time v(dvalid) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)"
    foreach time [lsort -real -unique $times] {
        set line [format " %.10e" $time]
        foreach signal [list $dvalid {*}[dict values $bits]] {
            append line [format " %.8e" [pwl_at $signal $time]]
        }
        puts $channel $line
    }
    close $channel
}

# Read a breakpoint list at a time
proc pwl_at {points time} {
    set value [lindex $points 0 1]
    set before ""
    foreach point [lsort -real -index 0 $points] {
        lassign $point t v
        if {$t <= $time} {
            set before $point
            set value $v
        } elseif {$before ne ""} {
            lassign $before t0 v0
            return [expr {$t == $t0 ? $v : $v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
    }
    return $value
}

proc near {figures name want {tolerance 1e-6}} {
    if {![dict exists $figures $name]} {
        return 0
    }
    return [expr {abs([dict get $figures $name] - $want) <= $tolerance}]
}

proc expect_pass {name arguments environment want} {
    lassign [run_codes $arguments $environment] status figures output
    check [expr {$status == 0}] "$name: exit status 0, got $status\n$output"
    foreach {figure value} $want {
        check [near $figures $figure $value] "$name: $figure = $value, output:\n$output"
    }
}

proc expect_failure {name arguments {environment {}}} {
    lassign [run_codes $arguments $environment] status figures output
    check [expr {$status != 0}] "$name: non-zero exit"
    check [expr {![dict exists $figures err_pct]}] "$name: no err_pct printed"
    check [expr {![dict exists $figures setup_ns] && ![dict exists $figures hold_ns]}] "$name: no setup_ns or hold_ns printed"
    check [expr {[string trim $output] ne ""}] "$name: a message"
}

set known [file join $cases known.dat]

# Check known codes
# known.dat holds codes 31 7 9 0 19 20. With skip 1 the means are 8 and 19.5:
# -0.46875 V against -0.5 V (+1.5625 % of 2 V) and 0.25 V exactly.
puts "known sequence"
expect_pass "known codes" [list --file $known --levels -0.5,0.25 --cycles 3 --skip 1] {} {
    level0_mean_code 8 level0_err_pct 1.5625 level1_mean_code 19.5 level1_err_pct 0 err_pct 1.5625
}

# Check LSB follows vref
puts "reference of 0.8 V"
expect_pass "vref 0.8" [list --file $known --levels -0.5,0.25 --cycles 3 --skip 1] {SIGNOFF_VREF 0.8} {
    level0_mean_code 8 level0_err_pct 7.8125 level1_err_pct -3.125 err_pct 7.8125
}

# Read default path from the run folder
puts "default file in the run folder"
set run_folder [file join $scratch run]
file mkdir $run_folder
file copy -force $known [file join $run_folder codes.dat]
expect_pass "SIGNOFF_DIR" [list --levels -0.5,0.25 --cycles 3 --skip 1] [list SIGNOFF_DIR $run_folder] {
    err_pct 1.5625
}

# Pick the worst level in both orders
# Code 20 reads 0.28125 V and code 10 reads -0.34375 V.
puts "worst level in both orders"
set path [file join $scratch worst_ab.dat]
write_codes $path {20 20 10 10}
expect_pass "positive worst second" [list --file $path --levels 0.3,-0.4 --cycles 2 --skip 0] {} {
    level0_err_pct -0.9375 level1_err_pct 2.8125 err_pct 2.8125
}
expect_pass "negative worst first" [list --file $path --levels 0.33,-0.35 --cycles 2 --skip 0] {} {
    level0_err_pct -2.4375 level1_err_pct 0.3125 err_pct 2.4375
}
set path [file join $scratch worst_ba.dat]
write_codes $path {10 10 20 20}
expect_pass "positive worst first" [list --file $path --levels -0.4,0.3 --cycles 2 --skip 0] {} {
    level0_err_pct 2.8125 level1_err_pct -0.9375 err_pct 2.8125
}
expect_pass "negative worst second" [list --file $path --levels -0.35,0.33 --cycles 2 --skip 0] {} {
    level0_err_pct 0.3125 level1_err_pct -2.4375 err_pct 2.4375
}

# Drop the first cycles of a level
puts "skipped cycles and extra pulses"
set path [file join $scratch skip.dat]
write_codes $path {0 0 20 20 31 31 12 12 3}
expect_pass "skip 2 of 4" [list --file $path --levels 0.28125,-0.21875 --cycles 4 --skip 2] {} {
    level0_mean_code 20 level1_mean_code 12 err_pct 0
}

# Read a low supply
puts "supply of 1.08 V"
set path [file join $scratch slow.dat]
write_codes $path {5 5 26 26} 1.08
expect_pass "vdd 1.08" [list --file $path --levels -0.65625,0.65625 --cycles 2 --skip 0] {SIGNOFF_VDD 1.08} {
    level0_mean_code 5 level1_mean_code 26 err_pct 0
}
expect_failure "1.08 V table read at a 2.4 V supply" [list --file $path --levels 0 --cycles 2 --skip 0] {SIGNOFF_VDD 2.4}

# Ignore runts below half the supply
# The runts of 0.63 V sit between the thresholds of a 1.2 V and a 1.32 V supply.
puts "runt pulses at a supply of 1.32 V"
set path [file join $scratch runt.dat]
write_codes $path {20 20 10 10} 1.32 0.63
expect_pass "runts ignored" [list --file $path --levels 0.28125,-0.34375 --cycles 2 --skip 0] {SIGNOFF_VDD 1.32} {
    level0_mean_code 20 level1_mean_code 10 err_pct 0
}

# Time dout against dvalid
# late.dat holds the codes of known.dat with dout changing at each clock rise
# (k us), dvalid rising at the clock fall 250 ns later and falling at the next
# clock rise; its last pulse is still high at the end of the file. Setup is
# 250 ns, hold 750 ns, and the levels read as in known.dat.
puts "dvalid half a clock after dout"
set late [file join $cases late.dat]
expect_pass "dvalid late" [list --file $late --levels -0.5,0.25 --cycles 3 --skip 1] {} {
    level0_mean_code 8 level1_mean_code 19.5 err_pct 1.5625 setup_ns 250 hold_ns 750
}

# known.dat moves dout and dvalid on one edge, so both cross at once.
expect_pass "dvalid with dout" [list --file $known --levels -0.5,0.25 --cycles 3 --skip 1] {} {
    err_pct 1.5625 setup_ns 0
}

# Catch swapped edges
# dout changing 0.4 ns after dvalid crossed must read as negative setup, not
# as the 1 us since the change of the cycle before.
puts "dout after dvalid"
set path [file join $scratch swapped_edges.dat]
write_timed $path {20 10 20 10} 0.4e-9 0.0 250e-9 4.5e-6
expect_pass "dout 0.4 ns late" [list --file $path --levels 0.28125,-0.34375 --cycles 2 --skip 0] {} {
    level0_mean_code 15 setup_ns -0.4
}
set path [file join $scratch swapped_edges_late.dat]
write_timed $path {20 10 20 10} 250.4e-9 250e-9 1e-6 4.5e-6
expect_pass "dout 0.4 ns after a late dvalid" [list --file $path --levels 0.28125,-0.34375 --cycles 2 --skip 0] {} {
    setup_ns -0.4
}

# Pick the shortest setup and hold in both orders
# A pulse that rises 125 ns after its code has half the setup of the others;
# one that rises 600 ns after its code leaves 400 ns of hold.
puts "shortest setup and hold in both orders"
foreach {name rises setup hold} {
    "short setup first" {125e-9 250e-9 250e-9 250e-9} 125 750
    "short setup last" {250e-9 250e-9 250e-9 125e-9} 125 750
    "short hold first" {600e-9 250e-9 250e-9 250e-9} 250 400
    "short hold last" {250e-9 250e-9 600e-9 250e-9} 250 400
} {
    set path [file join $scratch timing.dat]
    write_timed $path {20 10 20 10} 0.0 $rises 1e-6 4.9e-6
    expect_pass $name [list --file $path --levels 0.28125,-0.34375 --cycles 2 --skip 0] {} [list \
        setup_ns $setup hold_ns $hold]
}

# Count a pulse still high at the end
puts "pulse still high at the end of the file"
set path [file join $scratch open_end.dat]
write_timed $path {20 20 10 10} 0.0 250e-9 1e-6 4.26e-6
expect_pass "last pulse open" [list --file $path --levels 0.28125,-0.34375 --cycles 2 --skip 0] {} {
    level1_mean_code 10 err_pct 0 setup_ns 250
}
expect_failure "a pulse short of the count" [list --file $path --levels 0.28125,-0.34375 --cycles 3 --skip 0]

# Report a setup that cannot be measured
# With one code throughout, dout never moves: the levels are still read,
# setup and hold are not printed.
puts "no dout transition"
set path [file join $scratch still.dat]
write_timed $path {0 0 0} 0.0 250e-9 1e-6 3.5e-6
lassign [run_codes [list --file $path --levels -0.96875 --cycles 3 --skip 0]] status figures output
check [expr {$status == 0 && [near $figures err_pct 0]}] "still code: levels read\n$output"
check [expr {![dict exists $figures setup_ns] && ![dict exists $figures hold_ns]}] "still code: no setup_ns or hold_ns\n$output"
check [string match "*setup_ns not measured*" $output] "still code: says that setup is not measured\n$output"

# Reject bad inputs
puts "failure cases"
set good [list --levels -0.5,0.25 --cycles 3 --skip 1]
expect_failure "missing file" [list --file [file join $scratch none.dat] {*}$good]
expect_failure "empty file" [list --file [file join $cases empty.dat] {*}$good]
expect_failure "header only" [list --file [file join $cases header_only.dat] {*}$good]
expect_failure "garbled number" [list --file [file join $cases garbled.dat] {*}$good]
expect_failure "short row" [list --file [file join $cases short_row.dat] {*}$good]
expect_failure "bit between levels" [list --file [file join $cases forbidden.dat] {*}$good]
expect_failure "garbled late table" [list --file [file join $cases late_garbled.dat] {*}$good]
expect_failure "too few pulses" [list --file $known --levels -0.5,0.25 --cycles 4 --skip 1]
set path [file join $scratch swapped.dat]
set channel [open $known r]
set text [read $channel]
close $channel
set channel [open $path w]
puts -nonewline $channel [string map {v(dout4) v(dout0) v(dout0) v(dout4)} $text]
close $channel
expect_failure "columns out of order" [list --file $path {*}$good]
expect_failure "missing --levels" [list --file $known --cycles 3 --skip 1]
expect_failure "missing --cycles" [list --file $known --levels 0 --skip 1]
expect_failure "missing --skip" [list --file $known --levels 0 --cycles 3]
expect_failure "cycles not a number" [list --file $known --levels 0 --cycles abc --skip 1]
expect_failure "skip not below cycles" [list --file $known --levels 0 --cycles 3 --skip 3]
expect_failure "level not a number" [list --file $known --levels a,0.25 --cycles 3 --skip 1]
expect_failure "unpaired option" [list --file $known {*}$good --skip]
expect_failure "vref unset" [list --file $known {*}$good] {SIGNOFF_VREF -}
expect_failure "vdd unset" [list --file $known {*}$good] {SIGNOFF_VDD -}
expect_failure "no file and no run folder" $good

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
