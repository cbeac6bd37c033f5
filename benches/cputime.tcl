# CPU time of a converter run

proc fail {message} {
    puts stderr "cputime: $message"
    exit 1
}

# Read options
set options [dict create]
if {[llength $argv] % 2 != 0} {
    fail "options come in pairs: $argv"
}
foreach {name value} $argv {
    switch -- $name {
        --cycles - --file { dict set options $name $value }
        default { fail "unknown option $name" }
    }
}
if {![dict exists $options --cycles]} {
    fail "missing option --cycles"
}
set cycles [dict get $options --cycles]
if {![string is double -strict $cycles] || !($cycles > 0) || [string match -nocase *n* $cycles]} {
    fail "--cycles must be a positive number, got '$cycles'"
}

if {[dict exists $options --file]} {
    set path [dict get $options --file]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "no --file given and SIGNOFF_DIR is unset"
}
if {![file readable $path]} {
    fail "cannot read $path"
}

# Find the one transient time line
# ngspice's 'rusage trantime' prints the CPU seconds of the transient run.
set channel [open $path r]
set found {}
while {[gets $channel line] >= 0} {
    if {[regexp {^Transient analysis time\s*=\s*(\S+)\s*$} $line -> value]} {
        lappend found $value
    } elseif {[string match "Transient analysis time*" $line]} {
        close $channel
        fail "unreadable line in $path: $line"
    }
}
close $channel
if {[llength $found] != 1} {
    fail "$path holds [llength $found] transient time lines, expected 1"
}
set seconds [lindex $found 0]
if {![string is double -strict $seconds] || !($seconds > 0) || [string match -nocase *n* $seconds]} {
    fail "transient time '$seconds' in $path is not a positive number"
}

puts [format "cpu_s = %.6g" $seconds]
puts [format "cpu_s_per_cycle = %.6g" [expr {$seconds / $cycles}]]
