# Waveform table procedures for the measurement scripts
# The script that sources this file defines fail, which reports and exits.

proc is_number {text} {
    return [expr {[string is double -strict $text] && ![string match -nocase *nan* $text]
                  && ![string match -nocase *inf* $text]}]
}

# Read a wrdata table
# Returns the header and the rows; every row must have the header's columns,
# be numeric and keep time from going back.
proc read_table {path least least_word} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set rows {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "line $line_number of $path has [llength $fields] columns, expected [llength $header]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "line $line_number of $path is not numeric: $line"
            }
        }
        if {[llength $rows] > 0 && [lindex $fields 0] < [lindex $rows end 0]} {
            fail "line $line_number of $path goes back in time"
        }
        lappend rows $fields
    }
    if {[llength $rows] < $least} {
        fail "$path holds fewer than $least_word data rows"
    }
    return [list $header $rows]
}

# Interpolate a column at a time
# Search by bisection, because a converter run holds many thousand rows.
proc value_at {rows column time} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time <= [lindex $rows $low 0]} {
        return [lindex $rows $low $column]
    }
    if {$time >= [lindex $rows $high 0]} {
        return [lindex $rows $high $column]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}
