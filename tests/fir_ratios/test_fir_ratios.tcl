# Tests of the FIR ratio bench (benches/fir_ratios.sp)
# The bench runs on a stand-in for ovelta_fir made of ideal capacitors of
# known values, with the inner nodes that the bench holds; ngspice runs the
# deck as signoff would, with the supply parameter and no models.

set root [file normalize [file join [file dirname [info script]] .. ..]]
set deck [file join $root benches fir_ratios.sp]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary fir_ratios_test_[pid]]
file mkdir $scratch
source [file join $root tests testlib.tcl]

# the schematic's ratios that the bench compares with
set r1 3.2237
set r2 1.6039

# Write the stand-in with capacitors in fF: cf c1 c2a c2b of each side;
# 'drop' leaves one inner node out, as a cell that lacks it
proc standin {values {drop ""}} {
    lassign $values cfp c1p c2ap c2bp cfn c1n c2an c2bn
    set text ".subckt ovelta_fir tp tn vgp vgn outp outn ts rst s1 s2a s2b w1 w2a w2b son sdone vdda vss\n"
    append text "CFP vgp outp ${cfp}f\nCFN vgn outn ${cfn}f\n"
    foreach {node value} [list c1p $c1p c2ap $c2ap c2bp $c2bp c1n $c1n c2an $c2an c2bn $c2bn] {
        if {$node ne $drop} {append text "C$node $node vss ${value}f\n"}
    }
    if {$drop ne "rsti"} {append text "RRSTI rsti vss 1e6\n"}
    append text "RSON son vss 1e6\nRSDONE sdone vss 1e6\n.ends ovelta_fir\n"
    return $text
}

# Run the bench on a stand-in; returns status and figures
proc run_bench {values {drop ""} {name case}} {
    global deck scratch
    set body [split [string trimright [read [set f [open $deck]]]] \n]
    close $f
    set path [file join $scratch $name.sp]
    set out [open $path w]
    puts $out "[lindex $body 0]\n.param vdd=1.2"
    puts $out [standin $values $drop]
    puts $out [join [lrange $body 1 end] \n]
    close $out
    set status 0
    if {[catch {exec ngspice -b $path 2>@1} output options]} {
        set status 1
    }
    if {[regexp -line {^Error|no such variable} $output]} {set status 1}
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> n v]} {dict set figures $n $v}
    }
    return [list $status $figures]
}

proc near {a b tolerance} {expr {abs($a - $b) <= $tolerance}}

# Exact ratios: every capacitor read back, no error
set cf 100.0
set exact [list $cf [expr {$r1 * $cf}] [expr {$r2 * $cf}] [expr {$r2 * $cf}] \
                $cf [expr {$r1 * $cf}] [expr {$r2 * $cf}] [expr {$r2 * $cf}]]
lassign [run_bench $exact] status figures
check [expr {$status == 0}] "exact: runs"
check [near [dict get $figures cf_p_ff] 100.0 0.5] "exact: C_F of the p side in fF"
check [near [dict get $figures c1_n_ff] [expr {$r1 * $cf}] 1.0] "exact: C1 of the n side in fF"
check [near [dict get $figures c1_cf_p] $r1 0.002] "exact: C1/C_F"
check [near [dict get $figures ratio_err_pct] 0.0 0.05] "exact: no ratio error"

# Unequal errors in both orders: the larger is picked, wherever it stands
set case [lreplace $exact 3 3 [expr {$r2 * $cf * 1.05}]]
set case [lreplace $case 5 5 [expr {$r1 * $cf * 0.98}]]
lassign [run_bench $case {} p_worse] status figures
check [near [dict get $figures ratio_err_pct] 5.0 0.1] "C2b of p 5% high, C1 of n 2% low: 5%"
set case [lreplace $exact 3 3 [expr {$r2 * $cf * 1.02}]]
set case [lreplace $case 5 5 [expr {$r1 * $cf * 0.95}]]
lassign [run_bench $case {} n_worse] status figures
check [near [dict get $figures ratio_err_pct] 5.0 0.1] "C2b of p 2% high, C1 of n 5% low: 5%"
check [near [dict get $figures c1_cf_n] [expr {$r1 * 0.95}] 0.005] "C1 of n 5% low: its ratio"

# C_F twice as large halves every ratio of its side
set case [lreplace $exact 0 0 200.0]
lassign [run_bench $case {} cf_double] status figures
check [near [dict get $figures c2a_cf_p] [expr {$r2 / 2.0}] 0.003] "C_F doubled: C2a/C_F halves"
check [near [dict get $figures ratio_err_pct] 50.0 0.2] "C_F doubled: 50%"

# A cell without a node that the bench holds must fail
lassign [run_bench $exact c2an missing_node] status figures
check [expr {$status != 0 || ![dict exists $figures ratio_err_pct]}] "missing inner node fails"

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
