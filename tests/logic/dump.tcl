# Counts the unknown bits of every variable in the dump's $dumpvars block and each $dumpall
# after it, and how many bits each held. A block that misses a variable cannot pass.
proc dump_unknowns {path} {
    if {![file exists $path]} {
        error "no dump at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set sizes [dict create]
    foreach {line kind size id} [regexp -all -inline -line {^\s*\$var\s+(\S+)\s+(\d+)\s+(\S+)\s} $text] {
        if {$kind ne "parameter"} {
            dict set sizes $id $size
        }
    }
    if {[dict size $sizes] == 0} {
        error "no variables declared in $path"
    }
    set unknown 0
    set checked 0
    set blocks 0
    set block [dict create]
    set inside 0
    set started 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {$dumpvars}} {
            set started 1
        }
        if {$started && $line in {{$dumpvars} {$dumpall}}} {
            set block [dict create]
            set inside 1
            incr blocks
            continue
        }
        if {!$inside} continue
        if {$line eq {$end}} {
            if {[dict size $block] != [dict size $sizes]} {
                error "a dump block holds [dict size $block] of [dict size $sizes] variables"
            }
            set inside 0
            continue
        }
        if {$line eq ""} continue
        set lead [string index $line 0]
        if {$lead in {b B}} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 2} {
                error "unreadable value line '$line'"
            }
            lassign $fields value id
            set value [string range $value 1 end]
        } elseif {$lead in {r R}} {
            continue
        } else {
            set value $lead
            set id [string range $line 1 end]
        }
        if {![dict exists $sizes $id] || [dict exists $block $id]} continue
        dict set block $id 1
        set width [dict get $sizes $id]
        set pad [expr {[string match {[xXzZ]} [string index $value 0]] ? [string index $value 0] : "0"}]
        set value [string repeat $pad [expr {max(0, $width - [string length $value])}]]$value
        incr unknown [regexp -all {[xXzZ]} $value]
        incr checked $width
    }
    if {$inside} {
        error "a dump block has no end"
    }
    if {$blocks < 2} {
        error "$blocks dump blocks, where reset and release give two"
    }
    return [list $unknown $checked]
}
