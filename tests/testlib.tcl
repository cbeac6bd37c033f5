# Shared procedures of the measurement tests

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

# Run a measurement script with a given environment
# The environment starts as the caller's base list, then the test's list;
# an entry with value "-" unsets that variable, and SIGNOFF_DIR is always
# unset. Returns the exit status, the printed figures and the output.
proc run_script {script arguments base environment} {
    global env
    set saved [array get env]
    unset -nocomplain env(SIGNOFF_DIR)
    foreach {name value} [concat $base $environment] {
        if {$value eq "-"} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output options]} {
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
