# Cost of a converter run: CPU time and device evaluations a cycle
#
# CPU seconds move with the machine and its load by a factor of two; the
# device evaluations (Newton iterations of the transient times the PSP
# transistors that each iteration evaluates) do not. The run's log must hold
# ngspice's 'rusage trantime traniter' lines; the transistors are counted
# through the subcircuit hierarchy of the run's netlist files, from the top
# level of the deck down.
#
#   tclsh cputime.tcl --cycles N [--file run.log] [--netlist "run.sp cells.spice"]
#
# Without --file and --netlist it reads run.log, run.sp and cells.spice in
# $SIGNOFF_DIR.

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
        --cycles - --file - --netlist { dict set options $name $value }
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

set rundir {}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set rundir $env(SIGNOFF_DIR)
}
if {[dict exists $options --file]} {
    set path [dict get $options --file]
} elseif {$rundir ne ""} {
    set path [file join $rundir run.log]
} else {
    fail "no --file given and SIGNOFF_DIR is unset"
}
if {[dict exists $options --netlist]} {
    set netlists [dict get $options --netlist]
} elseif {$rundir ne ""} {
    set netlists [list [file join $rundir run.sp] [file join $rundir cells.spice]]
} else {
    fail "no --netlist given and SIGNOFF_DIR is unset"
}
if {![file readable $path]} {
    fail "cannot read $path"
}

# Positive number of a figure line, exactly once in the log
proc one_figure {path label} {
    set channel [open $path r]
    set found {}
    while {[gets $channel line] >= 0} {
        if {[regexp "^${label}\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend found $value
        } elseif {[regexp "^${label}\\s*=" $line]} {
            close $channel
            fail "unreadable line in $path: $line"
        }
    }
    close $channel
    if {[llength $found] != 1} {
        fail "$path holds [llength $found] '$label' lines, expected 1"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || !($value > 0) || [string match -nocase *n* $value]} {
        fail "'$label' value '$value' in $path is not a positive number"
    }
    return $value
}

set seconds [one_figure $path "Transient analysis time"]
set iterations [one_figure $path "Transient iterations"]
if {![string is entier -strict $iterations]} {
    fail "'Transient iterations' value '$iterations' in $path is not a whole number"
}

# Count the PSP transistors of the deck through its subcircuits
# Kit transistors are leaves; the kit's passives hold none. Any other
# subcircuit that the files do not define fails the count.
set transistors {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set passives {cap_cmim cparasitic rppd rsil rhigh}
set lines {}
foreach netlist $netlists {
    if {![file readable $netlist]} {
        fail "cannot read netlist $netlist"
    }
    set channel [open $netlist r]
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $channel
}
set body [dict create]
set scope {}
set top {}
set incontrol 0
foreach line $lines {
    set lower [string tolower $line]
    if {$lower eq ".control"} { set incontrol 1; continue }
    if {$lower eq ".endc"} { set incontrol 0; continue }
    if {$incontrol || $line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    if {[string match .subckt* $lower]} {
        set scope [lindex $line 1]
        dict set body $scope {}
        continue
    }
    if {[string match .ends* $lower]} {
        set scope {}
        continue
    }
    if {[string index $lower 0] ne "x"} {
        continue
    }
    # the cell is the last word before parameters and comments
    set words [split [regsub -all {\s+} [lindex [split $line \$] 0] " "] " "]
    set cell {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set cell $word
    }
    if {$cell eq ""} {
        fail "unparsed instance line: $line"
    }
    if {$scope eq ""} {
        lappend top $cell
    } else {
        dict lappend body $scope $cell
    }
}

proc count {cell depth} {
    global body transistors passives
    if {$cell in $transistors} {
        return 1
    }
    if {$cell in $passives} {
        return 0
    }
    if {![dict exists $body $cell]} {
        fail "subcircuit $cell is not defined in the netlist"
    }
    if {$depth > 50} {
        fail "subcircuit $cell nests too deep"
    }
    set n 0
    foreach child [dict get $body $cell] {
        incr n [count $child [expr {$depth + 1}]]
    }
    return $n
}

set devices 0
foreach cell $top {
    incr devices [count $cell 0]
}
if {$devices == 0} {
    fail "the netlist holds no PSP transistor at its top level"
}

puts [format "cpu_s = %.6g" $seconds]
puts [format "cpu_s_per_cycle = %.6g" [expr {$seconds / $cycles}]]
puts "transistors = $devices"
puts "newton_iterations = $iterations"
puts [format "device_evals_per_cycle = %.6g" [expr {double($iterations) * $devices / $cycles}]]
