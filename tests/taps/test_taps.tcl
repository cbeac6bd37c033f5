# Tests of the tap check

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches taps.tcl]
set cases [file join $root tests cases taps]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary taps_test_[pid]]
file mkdir $scratch
source [file join $root tests testlib.tcl]

set c2 0.99475
set c1 [expr {2.0 * $c2}]

# Run the script with the supply set
proc run_taps {arguments {environment {}}} {
    global script
    return [run_script $script $arguments {SIGNOFF_VDD 1.2} $environment]
}

# Write a converter waveform
# Conversion k samples at (k + 0.25) us. Its dictionary gives the track
# level, the step of its sum, its residue, the sums made (s1, half a or b or
# none) and the held deltas d1 and d2 at its sampling edge; d2 sits on the
# summed half and the other half holds 0.3 V. sdone rises 18 ns after the
# sampling edge (key sdone 0 leaves it out), the sum commands fall 1 ns
# later and the trial code then moves the top nodes by 30 mV before the first
# comparator clock. Kickbacks of 5 mV follow each comparator clock and the
# drivers move the top nodes after each decision; the residue settles 5 ns
# after the last clock, the
# top switch's p gate tsb falls 10 ns later and the copy then pulls the top
# nodes 20 mV below the track level, and they go to the next track level at
# the sampling edge, so only the right instants read the right values.
# The key closing puts the tsb fall 'early', 5 ns before the last clock, or
# 'none' leaves it out; at the clock rise tsb falls 0.2 ns after ts rises. Levels
# in volts; the timeline holds the top switch's state, the supply for closed.
proc write_taps {path conversions {vdd 1.2}} {
    set points {}
    set count [llength $conversions]
    set next_track [dict get [lindex $conversions 0] track]
    lappend points [list 0.0 $next_track $vdd 0 $vdd 0 0 0 0 0 0.3 0]
    for {set k 0} {$k < $count} {incr k} {
        set item [lindex $conversions $k]
        set track [dict get $item track]
        set step [dict get $item step]
        set residue [dict get $item residue]
        set s1 [expr {[dict get $item s1] ? $vdd : 0}]
        set half [dict get $item half]
        set sa [expr {$half eq "a" || $half eq "ab" ? $vdd : 0}]
        set sb [expr {$half eq "b" || $half eq "ab" ? $vdd : 0}]
        set d1 [dict get $item d1]
        set d2 [dict get $item d2]
        set da [expr {$half eq "b" ? 0.3 : $d2}]
        set db [expr {$half eq "b" ? $d2 : 0.3}]
        set clocks [expr {[dict exists $item clocks] ? [dict get $item clocks] : 5}]
        set done [expr {![dict exists $item sdone] || [dict get $item sdone] ? $vdd : 0}]
        set closing [expr {[dict exists $item closing] ? [dict get $item closing] : "late"}]
        set base [expr {($k + 0.25) * 1e-6}]
        set n 1e-9
        set sum [expr {$track + $step}]
        # time vd ts clkc closed s1 s2a s2b d1 da db sdone, relative times in
        # ns; the sum ends at the sdone rise, before the trial code moves vd
        set trial [expr {$sum + 0.03}]
        set timeline [list \
            -100 $track $vdd 0 $vdd 0 0 0 $d1 $da $db 0 \
            -0.05 $track $vdd 0 $vdd 0 0 0 $d1 $da $db 0 \
            0.05 $track 0 0 0 $s1 $sa $sb $d1 $da $db 0 \
            2 $track 0 0 0 $s1 $sa $sb $d1 $da $db 0 \
            4 $sum 0 0 0 $s1 $sa $sb $d1 $da $db 0 \
            17.95 $sum 0 0 0 $s1 $sa $sb $d1 $da $db 0 \
            18.05 $sum 0 0 0 $s1 $sa $sb $d1 $da $db $done \
            18.95 $sum 0 0 0 $s1 $sa $sb $d1 $da $db $done \
            19.05 $sum 0 0 0 0 0 0 $d1 $da $db $done \
            19.5 $trial 0 0 0 0 0 0 $d1 $da $db 0]
        set time 20.0
        set previous $trial
        for {set c 1} {$c <= $clocks} {incr c} {
            if {$c == $clocks} {
                set level [expr {$track + $residue}]
            } else {
                set level [expr {$track + 0.05 * $c + 0.01}]
            }
            if {$c == $clocks && $closing eq "early"} {
                lappend timeline [expr {$time - 5.05}] $previous 0 0 0 0 0 0 $d1 $da $db 0
                lappend timeline [expr {$time - 4.95}] $previous 0 0 $vdd 0 0 0 $d1 $da $db 0
            }
            set closed [expr {$c == $clocks && $closing eq "early" ? $vdd : 0}]
            lappend timeline [expr {$time - 0.05}] $previous 0 0 $closed 0 0 0 $d1 $da $db 0
            lappend timeline [expr {$time + 0.05}] $previous 0 $vdd $closed 0 0 0 $d1 $da $db 0
            lappend timeline [expr {$time + 1}] [expr {$previous + 0.005}] 0 $vdd $closed 0 0 0 $d1 $da $db 0
            lappend timeline [expr {$time + 2}] $previous 0 0 $closed 0 0 0 $d1 $da $db 0
            lappend timeline [expr {$time + 5}] $level 0 0 $closed 0 0 0 $d1 $da $db 0
            set previous $level
            if {$c == $clocks && $closing eq "late"} {
                set copied [expr {$track - 0.02}]
                lappend timeline [expr {$time + 14.95}] $level 0 0 0 0 0 0 $d1 $da $db 0
                lappend timeline [expr {$time + 15.05}] $level 0 0 $vdd 0 0 0 $d1 $da $db 0
                lappend timeline [expr {$time + 17}] $copied 0 0 $vdd 0 0 0 $d1 $da $db 0
                set previous $copied
            }
            set time [expr {$time + 30}]
        }
        set closed [expr {$closing eq "none" ? 0 : $vdd}]
        if {$k + 1 < $count} {
            set next_track [dict get [lindex $conversions [expr {$k + 1}]] track]
            set next [lindex $conversions [expr {$k + 1}]]
            set nd1 [dict get $next d1]
            set nd2 [dict get $next d2]
            set nhalf [dict get $next half]
            set nda [expr {$nhalf eq "b" ? 0.3 : $nd2}]
            set ndb [expr {$nhalf eq "b" ? $nd2 : 0.3}]
        } else {
            set next_track $track
            lassign [list $d1 $da $db] nd1 nda ndb
        }
        lappend timeline 250 $previous 0 0 $closed 0 0 0 $d1 $da $db 0
        lappend timeline 260 $next_track 0 0 $closed 0 0 0 $nd1 $nda $ndb 0
        lappend timeline 749.95 $next_track 0 0 $closed 0 0 0 $nd1 $nda $ndb 0
        lappend timeline 750.05 $next_track $vdd 0 $closed 0 0 0 $nd1 $nda $ndb 0
        lappend timeline 750.25 $next_track $vdd 0 $vdd 0 0 0 $nd1 $nda $ndb 0
        foreach {relative vd ts clkc closedx s1 sa sb d1x dax dbx sdone} $timeline {
            lappend points [list [expr {$base + $relative * $n}] $vd $ts $clkc $closedx $s1 $sa $sb $d1x $dax $dbx $sdone]
        }
    }
    set channel [open $path w]
    puts $channel " time v(xadc.tp) v(xadc.tn) v(xadc.ts) v(xadc.clkc) v(xadc.xfir.tsb) v(xadc.s1) v(xadc.s2a) v(xadc.s2b) v(xadc.xfir.c1p) v(xadc.xfir.c1n) v(xadc.xfir.c2ap) v(xadc.xfir.c2an) v(xadc.xfir.c2bp) v(xadc.xfir.c2bn) v(xadc.sdone)"
    foreach point $points {
        lassign $point time vd ts clkc closed s1 sa sb d1 da db sdone
        set line [format " %.12e %.12e %.12e" $time [expr {0.5 + $vd / 2}] [expr {0.5 - $vd / 2}]]
        foreach value [list $ts $clkc [expr {$vdd - $closed}] $s1 $sa $sb] {
            append line [format " %.12e" $value]
        }
        foreach delta [list $d1 $da $db] {
            append line [format " %.12e %.12e" [expr {0.6 + $delta / 2}] [expr {0.6 - $delta / 2}]]
        }
        append line [format " %.12e" $sdone]
        puts $channel $line
    }
    close $channel
}

# Build conversions from residues and tap errors
# Conversion n >= 2 sums C1 and the half a (n even) or b (n odd); its step is
# (c1 r[n-1] - c2 r[n-2]) (1 - error) unless a step list is given. The held
# deltas are those that ideal charge sharing of the design capacitors turns
# into the expected step times (1 - copy error).
proc conversions {residues errors {copy_errors {}} {steps {}}} {
    global c1 c2
    set list {}
    set count [llength $residues]
    for {set k 0} {$k < $count} {incr k} {
        set track [expr {0.001 * (($k % 3) - 1)}]
        set item [dict create track $track residue [lindex $residues $k] step 0.0 s1 0 half none d1 0.0 d2 0.0]
        if {$k == 1} {
            dict set item s1 1
            dict set item step [expr {$c1 * [lindex $residues 0]}]
        }
        if {$k >= 2} {
            set previous [lindex $residues [expr {$k - 1}]]
            set older [lindex $residues [expr {$k - 2}]]
            set expected [expr {$c1 * $previous - $c2 * $older}]
            set error [lindex $errors [expr {$k - 2}]]
            if {$error eq ""} {
                set error 0.0
            }
            set step [expr {$expected * (1.0 - $error)}]
            if {[llength $steps] > $k - 2} {
                set step [lindex $steps [expr {$k - 2}]]
            }
            set copy_error [lindex $copy_errors [expr {$k - 2}]]
            if {$copy_error eq ""} {
                set copy_error 0.0
            }
            # all of the shared step on C1: -11.99 d1 / 50.61 (units of taps.tcl)
            set d1 [expr {-$expected * (1.0 - $copy_error) * 50.61 / 11.99}]
            dict set item step $step
            dict set item s1 1
            dict set item half [expr {$k % 2 == 0 ? "a" : "b"}]
            dict set item d1 $d1
            dict set item d2 0.0
        }
        lappend list $item
    }
    return $list
}

proc near {figures name want {tolerance 1e-6}} {
    if {![dict exists $figures $name]} {
        return 0
    }
    return [expr {abs([dict get $figures $name] - $want) <= $tolerance}]
}

proc expect_pass {name arguments environment want} {
    lassign [run_taps $arguments $environment] status figures output
    check [expr {$status == 0}] "$name: exit status 0, got $status\n$output"
    foreach {figure value} $want {
        check [near $figures $figure $value 1e-4] "$name: $figure = $value, output:\n$output"
    }
}

proc expect_failure {name arguments {environment {}} {pattern ""}} {
    lassign [run_taps $arguments $environment] status figures output
    check [expr {$status != 0}] "$name: non-zero exit"
    check [expr {![dict exists $figures tap_err_pct]}] "$name: no tap_err_pct printed"
    check [expr {[string trim $output] ne ""}] "$name: a message"
    if {$pattern ne ""} {
        check [string match -nocase *${pattern}* $output] "$name: message with '$pattern', got:\n$output"
    }
}

# Check a known sequence
# Residues of alternating sign make the norm equal to |expected|, so the
# errors of the sums of conversions 2, 3 and 4 read 0, 5 and 10%.
puts "known sequence"
set residues {0.010 -0.012 0.008 -0.011 0.009}
set known [file join $scratch known.dat]
write_taps $known [conversions $residues {0.0 0.05 0.10}]
expect_pass "known taps" [list --file $known --first 2 --sums 3] {} {
    residue0_mv 10 residue1_mv -12 residue2_mv 8 residue3_mv -11
    expected2_mv -33.8215 step2_mv -33.8215 tap_err2_pct 0
    expected3_mv 27.853 step3_mv 26.46035 tap_err3_pct 5
    expected4_mv -29.8425 step4_mv -26.85825 tap_err4_pct 10
    tap_err_pct 10 copy_err_pct 0 sum_err_pct 10
}
expect_pass "first 3" [list --file $known --first 3 --sums 2] {} {
    tap_err3_pct 5 tap_err_pct 10
}
expect_pass "one sum" [list --file $known --first 2 --sums 1] {} {
    tap_err_pct 0
}

# Read the default path from the run folder
puts "default file in the run folder"
set run_folder [file join $scratch run]
file mkdir $run_folder
file copy -force $known [file join $run_folder taps.dat]
expect_pass "SIGNOFF_DIR" [list --first 2 --sums 3] [list SIGNOFF_DIR $run_folder] {
    tap_err_pct 10
}

# Pick the worst sum in both orders
puts "worst sum in both orders"
set path [file join $scratch worst_ab.dat]
write_taps $path [conversions $residues {0.07 -0.03}]
expect_pass "worst first" [list --file $path --first 2 --sums 2] {} {
    tap_err2_pct 7 tap_err3_pct 3 tap_err_pct 7
}
set path [file join $scratch worst_ba.dat]
write_taps $path [conversions $residues {-0.03 0.07}]
expect_pass "worst second" [list --file $path --first 2 --sums 2] {} {
    tap_err2_pct 3 tap_err3_pct 7 tap_err_pct 7
}

# Catch a factor of 2 and a sign
puts "factor of 2 and sign"
set path [file join $scratch double.dat]
write_taps $path [conversions $residues {-1.0}]
expect_pass "doubled step" [list --file $path --first 2 --sums 1] {} {
    tap_err_pct 100
}
set path [file join $scratch half.dat]
write_taps $path [conversions $residues {0.5}]
expect_pass "halved step" [list --file $path --first 2 --sums 1] {} {
    tap_err_pct 50
}
set path [file join $scratch sign.dat]
write_taps $path [conversions $residues {2.0}]
expect_pass "inverted step" [list --file $path --first 2 --sums 1] {} {
    tap_err_pct 200
}

# Catch the C2 half of the last conversion
# Summing r[n-1] in both taps gives (c1 - c2) r[n-1]; against c1 r[n-1] -
# c2 r[n-2] that errs by c2 |r[n-1] - r[n-2]| over the norm, here for
# r = 10 and -12 mV: 0.99475 * 22 / 33.8215 = 64.706%.
puts "last C2 half summed"
set step [expr {($c1 - $c2) * -0.012}]
set path [file join $scratch last_half.dat]
write_taps $path [conversions $residues {} {} [list $step]]
expect_pass "last half" [list --file $path --first 2 --sums 1] {} {
    tap_err_pct 64.7059
}

# Use the norm where the taps nearly cancel
# r = 10 mV then 20 mV: expected 2 (0.99475) 20 - 0.99475 (10) = 29.8425 mV
# of a norm 49.7375 mV; a step 1 mV short reads 2.01056%.
puts "residues of one sign"
set path [file join $scratch one_sign.dat]
set expected [expr {$c1 * 0.020 - $c2 * 0.010}]
write_taps $path [conversions {0.010 0.020 0.005} {} {} [list [expr {$expected - 0.001}]]]
expect_pass "same signs" [list --file $path --first 2 --sums 1] {} {
    tap_err_pct 2.01056
}

# Split copy and sum parts
puts "copy and sum parts"
set path [file join $scratch split_copy.dat]
write_taps $path [conversions $residues {0.04 0.04} {0.04 0.04}]
expect_pass "copy error" [list --file $path --first 2 --sums 2] {} {
    tap_err_pct 4 copy_err_pct 4 sum_err_pct 0
}
set path [file join $scratch split_sum.dat]
write_taps $path [conversions $residues {0.06 0.0} {0.0 0.02}]
expect_pass "sum error" [list --file $path --first 2 --sums 2] {} {
    tap_err_pct 6 copy_err_pct 2 sum_err_pct 6
}

# Read a low supply
puts "supply of 1.08 V"
set path [file join $scratch slow.dat]
set low [conversions $residues {0.0 0.05 0.10}]
write_taps $path $low 1.08
expect_pass "vdd 1.08" [list --file $path --first 2 --sums 3] {SIGNOFF_VDD 1.08} {
    tap_err_pct 10
}
expect_failure "1.08 V table read at a 2.4 V supply" [list --file $path --first 2 --sums 3] {SIGNOFF_VDD 2.4}

# Reject bad inputs
puts "failure cases"
set good [list --first 2 --sums 3]
expect_failure "missing file" [list --file [file join $scratch none.dat] {*}$good] {} "cannot read"
expect_failure "empty file" [list --file [file join $cases empty.dat] {*}$good] {} "fewer than two"
expect_failure "header only" [list --file [file join $cases header_only.dat] {*}$good] {} "fewer than two"
expect_failure "garbled number" [list --file [file join $cases garbled.dat] {*}$good] {} "not numeric"
expect_failure "short row" [list --file [file join $cases short_row.dat] {*}$good] {} "columns, expected"
expect_failure "no comparator clock column" [list --file [file join $cases no_clock.dat] {*}$good] {} "columns for clkc"
expect_failure "too few conversions" [list --file $known --first 2 --sums 4] {} "sampling edges"

set channel [open $known r]
set text [read $channel]
close $channel
proc variant {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
set path [variant twice.dat [string map {v(xadc.xfir.c1n) v(xadc.tn)} $text]]
expect_failure "column named twice" [list --file $path {*}$good] {} "columns for tn"
set path [variant no_tsb.dat [string map {v(xadc.xfir.tsb) v(xadc.xfir.tsx)} $text]]
expect_failure "no top-switch gate column" [list --file $path {*}$good] {} "columns for tsb"
set path [variant no_sdone.dat [string map {v(xadc.sdone) v(xadc.sdonx)} $text]]
expect_failure "no sum handshake column" [list --file $path {*}$good] {} "columns for sdone"
set lines [split [string trimright $text \n] \n]
set path [variant backwards.dat [join [concat [lrange $lines 0 3] [list [lindex $lines 5] [lindex $lines 4]] [lrange $lines 6 end]] \n]]
expect_failure "time goes back" [list --file $path {*}$good] {} "back in time"

# Change one conversion of the known sequence and expect a failure
proc expect_bad_conversion {name index key value file pattern} {
    global residues good scratch
    set bad [conversions $residues {0.0 0.05 0.10}]
    lset bad $index [dict replace [lindex $bad $index] $key $value]
    set path [file join $scratch $file]
    write_taps $path $bad
    expect_failure $name [list --file $path {*}$good] {} $pattern
}
expect_bad_conversion "no C2 half summed" 3 half none no_c2.dat "expected C1 and one C2 half"
expect_bad_conversion "both C2 halves summed" 3 half ab both_c2.dat "expected C1 and one C2 half"
expect_bad_conversion "C1 not summed" 4 s1 0 no_c1.dat "expected C1 and one C2 half"
expect_bad_conversion "conversion without a comparator clock" 1 clocks 0 no_clock_in_conversion.dat "no comparator clock"
expect_bad_conversion "sum without an sdone rise" 3 sdone 0 no_sdone.dat "no sdone rise"
expect_bad_conversion "top switch never closes" 2 closing none no_closing.dat "no top-switch closing"
expect_bad_conversion "top switch closes before the last decision" 2 closing early early_closing.dat "before its last comparator clock"
set path [file join $scratch zero.dat]
write_taps $path [conversions {0.0 0.0 0.008 -0.011 0.009} {0.0 0.0 0.0}]
expect_failure "both residues zero" [list --file $path {*}$good] {} "both zero"

expect_failure "missing --first" [list --file $known --sums 3] {} "missing option"
expect_failure "missing --sums" [list --file $known --first 2] {} "missing option"
expect_failure "first below 2" [list --file $known --first 1 --sums 3] {} "--first"
expect_failure "sums not a number" [list --file $known --first 2 --sums abc] {} "--sums"
expect_failure "unknown option" [list --file $known {*}$good --skip 1] {} "unknown option"
expect_failure "unpaired option" [list --file $known {*}$good --sums] {} "pairs"
expect_failure "vdd unset" [list --file $known {*}$good] {SIGNOFF_VDD -} "SIGNOFF_VDD"
expect_failure "no file and no run folder" $good {} "SIGNOFF_DIR"

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
