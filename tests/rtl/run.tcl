#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set build [file join $root build tests rtl]
file mkdir $build

set sources [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
set benches [lsort [glob -nocomplain -directory $here tb_*.sv]]

set passed 0
set failed 0

foreach bench $benches {
    set name [file rootname [file tail $bench]]
    set image [file join $build $name.vvp]

    # COMPILE
    if {[catch {exec iverilog -g2012 -Wall -s $name -o $image $bench {*}$sources 2>@1} log]} {
        puts "$name: compile failed"
        puts $log
        incr failed
        continue
    }

    # RUN
    # vvp can exit 0 after a runtime error, so the log is checked as well.
    set status [catch {exec vvp -n $image 2>@1} log]
    set errors [regexp -line {^(ERROR|FAIL)} $log]
    set pass [regexp -line "^PASS $name\$" $log]
    if {$status == 0 && !$errors && $pass} {
        puts "$name: passed"
        incr passed
    } else {
        puts "$name: failed"
        puts $log
        incr failed
    }
}

puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
