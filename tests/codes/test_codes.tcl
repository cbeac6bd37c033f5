# Tests of the code level measurement

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches codes.tcl]
set cases [file join $root tests cases codes]
set tclsh [info nameofexecutable]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary codes_test_[pid]]
file mkdir $scratch

set passed 0
set failed 0

proc check {ok name} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL: $name"
    }
}

# Run the script with a given environment
# An entry of the environment list with value "-" unsets that variable.
proc run_codes {arguments {environment {}}} {
    global env script tclsh
    set saved [array get env]
    set env(SIGNOFF_VDD) 1.2
    set env(SIGNOFF_VREF) 1.0
    unset -nocomplain env(SIGNOFF_DIR)
    foreach {name value} $environment {
        if {$value eq "-"} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set status 0
    if {[catch {exec $tclsh $script {*}$arguments 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : -1}]
    }
    foreach name [array names env] {
        if {![dict exists $saved $name]} {
            unset env($name)
        }
    }
    dict for {name value} $saved {
        set env($name) $value
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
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

# Reject bad inputs
puts "failure cases"
set good [list --levels -0.5,0.25 --cycles 3 --skip 1]
expect_failure "missing file" [list --file [file join $scratch none.dat] {*}$good]
expect_failure "empty file" [list --file [file join $cases empty.dat] {*}$good]
expect_failure "header only" [list --file [file join $cases header_only.dat] {*}$good]
expect_failure "garbled number" [list --file [file join $cases garbled.dat] {*}$good]
expect_failure "short row" [list --file [file join $cases short_row.dat] {*}$good]
expect_failure "bit between levels" [list --file [file join $cases forbidden.dat] {*}$good]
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
