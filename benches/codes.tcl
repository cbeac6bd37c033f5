# Output code levels of the converter

proc fail {message} {
    puts stderr "codes: $message"
    exit 1
}

source [file join [file dirname [info script]] wavetable.tcl]

# Read options
set options [dict create]
if {[llength $argv] % 2 != 0} {
    fail "options come in pairs: $argv"
}
foreach {name value} $argv {
    switch -- $name {
        --levels - --cycles - --skip - --file { dict set options $name $value }
        default { fail "unknown option $name" }
    }
}
foreach name {--levels --cycles --skip} {
    if {![dict exists $options $name]} {
        fail "missing option $name"
    }
}

set levels {}
foreach text [split [dict get $options --levels] ,] {
    set text [string trim $text]
    if {![is_number $text]} {
        fail "level '$text' is not a number"
    }
    lappend levels [expr {double($text)}]
}
set cycles [dict get $options --cycles]
set skip [dict get $options --skip]
if {![string is integer -strict $cycles] || $cycles < 1} {
    fail "--cycles must be a positive integer, got '$cycles'"
}
if {![string is integer -strict $skip] || $skip < 0 || $skip >= $cycles} {
    fail "--skip must be an integer from 0 to cycles-1, got '$skip'"
}

# Read supply and reference
foreach name {SIGNOFF_VDD SIGNOFF_VREF} {
    if {![info exists env($name)] || ![is_number $env($name)] || $env($name) <= 0} {
        fail "$name is unset or not a positive number"
    }
}
set vdd [expr {double($env(SIGNOFF_VDD))}]
set vref [expr {double($env(SIGNOFF_VREF))}]

if {[dict exists $options --file]} {
    set path [dict get $options --file]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) codes.dat]
} else {
    fail "no --file given and SIGNOFF_DIR is unset"
}

# Read waveform table
lassign [read_table $path 1 one] header rows
set expected {time dvalid dout4 dout3 dout2 dout1 dout0}
if {[llength $header] != 7} {
    fail "header of $path has [llength $header] columns, expected 7"
}
foreach name $header want $expected {
    if {![regexp -nocase "(^|\[.(\])${want}\\)?\$" $name]} {
        fail "column '$name' of $path should be $want"
    }
}
puts "read [llength $rows] rows from $path"

# Find dvalid pulses
# dvalid rises half a clock after dout changes and falls at the next clock
# rise, so the last pulse of a run is still high at the end of the file: it
# ends there.
set threshold [expr {$vdd / 2.0}]
set pulses {}
set rise_time ""
set previous ""
foreach row $rows {
    if {$previous ne ""} {
        set t0 [lindex $previous 0]
        set t1 [lindex $row 0]
        set v0 [lindex $previous 1]
        set v1 [lindex $row 1]
        if {$v0 < $threshold && $v1 >= $threshold} {
            set rise_time [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        } elseif {$v0 >= $threshold && $v1 < $threshold && $rise_time ne ""} {
            set fall_time [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend pulses [list $rise_time $fall_time]
            set rise_time ""
        }
    }
    set previous $row
}
if {$rise_time ne ""} {
    lappend pulses [list $rise_time [lindex $rows end 0]]
    puts "counted a dvalid pulse still high at the end of the file"
}
puts "found [llength $pulses] dvalid pulses"

# Find dout transitions
# A transition is any bit crossing half the supply, in either direction.
set transitions {}
foreach column {2 3 4 5 6} {
    set previous ""
    foreach row $rows {
        if {$previous ne ""} {
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {($v0 < $threshold) != ($v1 < $threshold)} {
                set t0 [lindex $previous 0]
                set t1 [lindex $row 0]
                lappend transitions [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            }
        }
        set previous $row
    }
}
set transitions [lsort -real $transitions]

# Time dout against dvalid
# Each pulse's code is read at its middle. Setup runs from the last
# transition before that point to the rise, so a code that changes after
# dvalid rose gives a negative setup; hold runs from the rise to the first
# transition after that point.
set setup ""
set hold ""
set index 0
set count [llength $transitions]
foreach pulse $pulses {
    lassign $pulse rise fall
    set middle [expr {($rise + $fall) / 2.0}]
    while {$index < $count && [lindex $transitions $index] < $middle} {
        incr index
    }
    if {$index > 0} {
        set value [expr {$rise - [lindex $transitions [expr {$index - 1}]]}]
        if {$setup eq "" || $value < $setup} {
            set setup $value
        }
    }
    if {$index < $count} {
        set value [expr {[lindex $transitions $index] - $rise}]
        if {$hold eq "" || $value < $hold} {
            set hold $value
        }
    }
}

# Sample codes at mid pulse
set low [expr {0.2 * $vdd}]
set high [expr {0.8 * $vdd}]
set codes {}
foreach pulse $pulses {
    set middle [expr {([lindex $pulse 0] + [lindex $pulse 1]) / 2.0}]
    set code 0
    foreach column {2 3 4 5 6} {
        set value [value_at $rows $column $middle]
        if {$value <= $low} {
            set bit 0
        } elseif {$value >= $high} {
            set bit 1
        } else {
            fail [format "dout%d is %.3f V at %.4g s, between logic levels" [expr {6 - $column}] $value $middle]
        }
        set code [expr {2 * $code + $bit}]
    }
    lappend codes $code
}

set needed [expr {[llength $levels] * $cycles}]
if {[llength $codes] < $needed} {
    fail "found [llength $codes] conversions, need $needed for [llength $levels] levels of $cycles cycles"
}

# Average each level
set lsb [expr {2.0 * $vref / 32.0}]
set span [expr {2.0 * $vref}]
set worst 0.0
set index 0
foreach level $levels {
    set first [expr {$index * $cycles + $skip}]
    set last [expr {($index + 1) * $cycles - 1}]
    set sum 0.0
    foreach code [lrange $codes $first $last] {
        set sum [expr {$sum + $code}]
    }
    set mean [expr {$sum / ($last - $first + 1)}]
    set estimate [expr {($mean - 15.5) * $lsb}]
    set error_pct [expr {100.0 * ($estimate - $level) / $span}]
    puts "level $index at $level V: conversions $first to $last"
    puts [format "level%d_mean_code = %.6g" $index $mean]
    puts [format "level%d_err_pct = %.6g" $index $error_pct]
    if {abs($error_pct) > $worst} {
        set worst [expr {abs($error_pct)}]
    }
    incr index
}
puts [format "err_pct = %.6g" $worst]
if {$setup eq ""} {
    puts "setup_ns not measured: no dout transition before the middle of a dvalid pulse"
} else {
    puts [format "setup_ns = %.6g" [expr {1e9 * $setup}]]
}
if {$hold eq ""} {
    puts "hold_ns not measured: no dout transition after the middle of a dvalid pulse"
} else {
    puts [format "hold_ns = %.6g" [expr {1e9 * $hold}]]
}
