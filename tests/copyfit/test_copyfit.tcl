# Tests of the copy's line fit (benches/copyfit.tcl)

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches copyfit.tcl]
set cases [file join $root tests cases copyfit]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary copyfit_test_[pid]]
file mkdir $scratch
source [file join $root tests testlib.tcl]

proc run_fit {arguments {environment {}}} {
    global script
    return [run_script $script $arguments {SIGNOFF_VREF 1.0} $environment]
}

# Write copies on a line per cap: held = 8 g r + o, plus a bend of b volts
# on the +0.5 LSB copy only (a residual of known size)
set residues {0.015625 -0.015625 0.03125 -0.03125 0.04325 -0.04325}
proc write_points {path lines} {
    global residues
    set channel [open $path w]
    puts $channel "cap r held_v"
    foreach line $lines {
        lassign $line cap g o b
        foreach r $residues {
            set held [expr {8.0 * $g * $r + $o + ($r == 0.03125 ? $b : 0.0)}]
            puts $channel [format "%s %.10g %.10g" $cap $r $held]
        }
    }
    close $channel
}

proc near {value want tolerance} {
    return [expr {[string is double -strict $value] && abs($value - $want) <= $tolerance}]
}

# a known line: g 1.02 and o +1.5 mV on c1, g 1.01 and o -0.5 mV on c2
set file [file join $scratch known.txt]
write_points $file {{c1 1.02 0.0015 0} {c2 1.01 -0.0005 0}}
lassign [run_fit [list --nominal 1.0,1.0 --file $file]] status figures
check [expr {$status == 0}] "known line runs"
check [near [dict get $figures g_c1] 1.02 1e-6] "g of c1 is 1.02"
check [near [dict get $figures g_c2] 1.01 1e-6] "g of c2 is 1.01"
check [near [dict get $figures o_c1_mv] 1.5 1e-4] "o of c1 is +1.5 mV, sign kept"
check [near [dict get $figures o_c2_mv] -0.5 1e-4] "o of c2 is -0.5 mV, sign kept"
check [near [dict get $figures g_dev_pct] 2.0 1e-4] "worst gain distance 2% (c1)"
check [near [dict get $figures o_abs_mv] 1.5 1e-4] "worst offset 1.5 mV (c1)"
check [near [dict get $figures res_mv] 0.0 1e-4] "a straight line leaves no residual"
check [near [dict get $figures o_dc_pct] [expr {100.0 * 0.0015 / 8.0 / 2.0}] 1e-6] "DC shift o/8 over 2 V"

# the same with the caps' values swapped: the worst is taken from c2 now
set file [file join $scratch swapped.txt]
write_points $file {{c1 1.01 -0.0005 0} {c2 1.02 0.0015 0}}
lassign [run_fit [list --nominal 1.0,1.0 --file $file]] status figures
check [near [dict get $figures g_dev_pct] 2.0 1e-4] "worst gain distance from c2"
check [near [dict get $figures o_abs_mv] 1.5 1e-4] "worst offset from c2"

# a gain below nominal keeps its sign; the nominal of each cap is its own
set file [file join $scratch low.txt]
write_points $file {{c1 0.99 0 0} {c2 1.0 0 0}}
lassign [run_fit [list --nominal 1.0,0.98 --file $file]] status figures
check [near [dict get $figures g_dev_pct] [expr {100.0 * (1.0 / 0.98 - 1.0)}] 1e-4] "c2 against its own nominal, 2.04% above"
lassign [run_fit [list --nominal 0.98,1.0 --file $file]] status figures
check [near [dict get $figures g_dev_pct] [expr {100.0 * (0.99 / 0.98 - 1.0)}] 1e-4] "nominals in the caps' order"
lassign [run_fit [list --nominal 1.0,1.0 --file $file]] status figures
check [near [dict get $figures g_dev_pct] -1.0 1e-4] "a low gain reads negative"

# a factor of 2 in the gain reads 100%, and a negative offset stays negative
set file [file join $scratch double.txt]
write_points $file {{c1 2.0 -0.003 0} {c2 1.0 0 0}}
lassign [run_fit [list --nominal 1.0,1.0 --file $file]] status figures
check [near [dict get $figures g_dev_pct] 100.0 1e-3] "a doubled gain reads 100%"
check [near [dict get $figures o_dc_pct] [expr {-100.0 * 0.003 / 16.0}] 1e-6] "the DC shift keeps the offset's sign"

# a bend of 0.6 mV on one copy shows as a residual of that order
set file [file join $scratch bent.txt]
write_points $file {{c1 1.0 0 0.0006} {c2 1.0 0 0}}
lassign [run_fit [list --nominal 1.0,1.0 --file $file]] status figures
set res [dict get $figures res_mv]
check [expr {$res > 0.4 && $res < 0.6}] "a 0.6 mV bend leaves a residual between 0.4 and 0.6 mV ($res)"

# missing or garbled input fails
foreach name {garbled no_header two_points unknown_cap extra_field empty not_a_number} {
    lassign [run_fit [list --nominal 1.0,1.0 --file [file join $cases $name.txt]]] status
    check [expr {$status != 0}] "$name.txt fails"
}
lassign [run_fit [list --nominal 1.0,1.0 --file [file join $scratch missing.txt]]] status
check [expr {$status != 0}] "a missing file fails"
lassign [run_fit [list --file [file join $scratch known.txt]]] status
check [expr {$status != 0}] "no --nominal fails"
lassign [run_fit [list --nominal 1.0 --file [file join $scratch known.txt]]] status
check [expr {$status != 0}] "one nominal for two caps fails"
lassign [run_fit [list --nominal 1.0,1.0 --file [file join $scratch known.txt]] {SIGNOFF_VREF -}] status
check [expr {$status != 0}] "no SIGNOFF_VREF fails"
lassign [run_fit [list --nominal 1.0,1.0]] status
check [expr {$status != 0}] "no file and no SIGNOFF_DIR fails"
set file [file join $scratch flat.txt]
set channel [open $file w]
puts $channel "cap r held_v"
foreach cap {c1 c2} {
    foreach held {0.1 0.11 0.12} {
        puts $channel "$cap 0.015625 $held"
    }
}
close $channel
lassign [run_fit [list --nominal 1.0,1.0 --file $file]] status
check [expr {$status != 0}] "one residue only gives no line and fails"

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
