#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build rtl tests]
file mkdir $build

set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
set benches [lsort [glob -nocomplain -directory $here tb_*.sv]]

set passed 0
set failed 0

set wrapper [file join $root benches loop_logic.sv]

foreach bench $benches {
    set name [file rootname [file tail $bench]]
    set image [file join $build $name.vvp]

    # COMPILE
    # The wrapper's own test compiles the co-simulation wrapper with the logic.
    set files [list $bench {*}$sources]
    if {$name eq "tb_loop_logic"} {
        lappend files $wrapper
    }
    if {[catch {exec iverilog -g2012 -Wall -s $name -o $image {*}$files 2>@1} log]} {
        puts "$name: compile failed"
        puts $log
        incr failed
        continue
    }

    # RUN
    # A bench runs once for each plusargs line at its head, or once without. vvp can
    # exit 0 after a runtime error, so the log is checked as well.
    set handle [open $bench]
    set variants [regexp -all -inline -line {^// plusargs: (.*)$} [read $handle]]
    close $handle
    set settings {}
    foreach {line arguments} $variants {
        lappend settings $arguments
    }
    if {[llength $settings] == 0} {
        set settings [list {}]
    }
    foreach arguments $settings {
        set status [catch {exec vvp -n $image {*}$arguments 2>@1} log]
        set errors [regexp -line {^(ERROR|FAIL)} $log]
        set pass [regexp -line "^PASS $name\$" $log]
        set label [string trim "$name $arguments"]
        if {$status == 0 && !$errors && $pass} {
            puts "$label: passed"
            incr passed
        } else {
            puts "$label: failed"
            puts $log
            incr failed
        }
    }
}

puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
