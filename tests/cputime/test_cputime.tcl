# Tests of the CPU time figure

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches cputime.tcl]
set cases [file join $root tests cases cputime]
source [file join $root tests testlib.tcl]

# Run the script without a run folder
proc run_cputime {arguments} {
    global script
    return [run_script $script $arguments {} {}]
}

proc expect_failure {name arguments} {
    lassign [run_cputime $arguments] status figures output
    check [expr {$status != 0 && ![dict exists $figures cpu_s_per_cycle]}] "$name must fail: $output"
}

proc near {a b} {
    return [expr {abs($a - $b) <= 1e-6 * abs($b)}]
}

# Check a known log
puts "cputime: known log"
set known [file join $cases known.log]
lassign [run_cputime [list --file $known --cycles 13.5]] status figures output
check [expr {$status == 0}] "known log runs: $output"
check [expr {[dict exists $figures cpu_s] && [near [dict get $figures cpu_s] 605.105]}] "cpu_s reads 605.105"
check [expr {[dict exists $figures cpu_s_per_cycle] && [near [dict get $figures cpu_s_per_cycle] [expr {605.105 / 13.5}]]}] \
    "cpu_s_per_cycle is 605.105 / 13.5"

# Check that the cycle count divides, not multiplies
lassign [run_cputime [list --file $known --cycles 27]] status figures output
check [expr {[dict exists $figures cpu_s_per_cycle] && [near [dict get $figures cpu_s_per_cycle] [expr {605.105 / 27}]]}] \
    "twice the cycles halves cpu_s_per_cycle"

# Check missing and garbled input
puts "cputime: bad input"
foreach {name file} {
    "no time line" missing.log
    "garbled time" garbled.log
    "two time lines" twice.log
    "zero time" zero.log
    "empty log" empty.log
    "absent log" absent.log
} {
    expect_failure $name [list --file [file join $cases $file] --cycles 10]
}
expect_failure "missing --cycles" [list --file $known]
expect_failure "zero cycles" [list --file $known --cycles 0]
expect_failure "cycles not a number" [list --file $known --cycles ten]
expect_failure "unknown option" [list --file $known --cycles 10 --seconds 5]
expect_failure "unpaired option" [list --file $known --cycles]
expect_failure "no file and no run folder" [list --cycles 10]

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
