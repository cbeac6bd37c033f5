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

# Check a known log and deck
# known_top.sp: a pair cell (2 NMOS) and a quad cell (two pairs and a PMOS,
# one pair instance on a continuation line), two quads and one pair at the
# top level: 12 transistors; the pair's MIM and a wire load hold none.
puts "cputime: known log"
set known [file join $cases known.log]
set deck [file join $cases known_top.sp]
lassign [run_cputime [list --file $known --cycles 13.5 --netlist $deck]] status figures output
check [expr {$status == 0}] "known log runs: $output"
check [expr {[dict exists $figures cpu_s] && [near [dict get $figures cpu_s] 605.105]}] "cpu_s reads 605.105"
check [expr {[dict exists $figures cpu_s_per_cycle] && [near [dict get $figures cpu_s_per_cycle] [expr {605.105 / 13.5}]]}] \
    "cpu_s_per_cycle is 605.105 / 13.5"
check [expr {[dict exists $figures transistors] && [dict get $figures transistors] == 12}] "12 transistors through the hierarchy"
check [expr {[dict exists $figures newton_iterations] && [dict get $figures newton_iterations] == 72990}] "72990 iterations"
check [expr {[dict exists $figures device_evals_per_cycle] && [near [dict get $figures device_evals_per_cycle] [expr {72990.0 * 12 / 13.5}]]}] \
    "device evaluations a cycle are iterations times transistors over cycles"

# Check that the cycle count divides, not multiplies
lassign [run_cputime [list --file $known --cycles 27 --netlist $deck]] status figures output
check [expr {[dict exists $figures cpu_s_per_cycle] && [near [dict get $figures cpu_s_per_cycle] [expr {605.105 / 27}]]}] \
    "twice the cycles halves cpu_s_per_cycle"
check [expr {[dict exists $figures device_evals_per_cycle] && [near [dict get $figures device_evals_per_cycle] [expr {72990.0 * 12 / 27}]]}] \
    "twice the cycles halves device_evals_per_cycle"

# Check that the run folder's deck and cells are read
set folder [file join $root build tests cputime_run]
file delete -force $folder
file mkdir $folder
file copy $known [file join $folder run.log]
file copy $deck [file join $folder run.sp]
set channel [open [file join $folder cells.spice] w]
puts $channel "* no cells"
close $channel
lassign [run_script $script [list --cycles 1] {} [list SIGNOFF_DIR $folder]] status figures output
check [expr {$status == 0 && [dict exists $figures transistors] && [dict get $figures transistors] == 12}] \
    "the run folder's run.sp and cells.spice are read: $output"

# Check missing and garbled input
puts "cputime: bad input"
foreach {name file} {
    "no time line" missing.log
    "garbled time" garbled.log
    "two time lines" twice.log
    "zero time" zero.log
    "empty log" empty.log
    "absent log" absent.log
    "no iteration line" no_iterations.log
    "garbled iterations" garbled_iterations.log
    "iterations not whole" fraction_iterations.log
} {
    expect_failure $name [list --file [file join $cases $file] --cycles 10 --netlist $deck]
}
foreach {name file} {
    "undefined cell" undefined_top.sp
    "no transistor" passive_top.sp
    "absent deck" absent_top.sp
} {
    expect_failure $name [list --file $known --cycles 10 --netlist [file join $cases $file]]
}
expect_failure "missing --netlist without a run folder" [list --file $known --cycles 10]
expect_failure "missing --cycles" [list --file $known --netlist $deck]
expect_failure "zero cycles" [list --file $known --cycles 0 --netlist $deck]
expect_failure "cycles not a number" [list --file $known --cycles ten --netlist $deck]
expect_failure "unknown option" [list --file $known --cycles 10 --seconds 5 --netlist $deck]
expect_failure "unpaired option" [list --file $known --cycles]
expect_failure "no file and no run folder" [list --cycles 10]

puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
