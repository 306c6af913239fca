# usage: tclsh tools/results_table.tcl SPEC_DIR RUN_NAME CONFIG...
# Writes, on stdout, the datasheet's results table: every [[spec]] row of the configurations (and
# the files they include) at every corner, from the bench logs of one sign-off run (SPEC_DIR is
# its build/signoff/NAME/spec). A bench that prints a figure at several points gives its range.

proc specs {path} {
    set f [open $path]; set text [read $f]; close $f
    set rows {}
    if {[regexp -line {^include = "([^"]+)"} $text -> inc]} {
        set rows [specs $inc]
    }
    foreach block [lrange [regexp -all -inline -indices -line {^\[\[spec\]\]$} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        set end [string first "\n\[" $rest]
        if {$end >= 0} { set rest [string range $rest 0 $end] }
        set row [dict create min "" max "" unit "" samples "" stretch false corners ""]
        foreach line [split $rest \n] {
            if {[regexp {^(\w+) = "(.*)"$} $line -> k v]} { dict set row $k $v }
            if {[regexp {^(\w+) = ([-0-9.e]+|true|false)$} $line -> k v]} { dict set row $k $v }
            if {[regexp {^corners = \[(.*)\]$} $line -> v]} { dict set row corners [string map {\" "" , ""} $v] }
        }
        lappend rows $row
    }
    return $rows
}

# every value printed as 'name = number' by a bench's runs at one corner or sample
proc values {specdir bench where name} {
    set vals {}
    foreach log {run.log post.log command.log} {
        set path [file join $specdir $bench [string map {" " _} $where] $log]
        if {![file readable $path]} continue
        set f [open $path]; set text [read $f]; close $f
        foreach {- v} [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text] {
            if {[string is double -strict $v]} { lappend vals $v }
        }
    }
    return $vals
}

proc span {vals} {
    set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
    expr {$lo == $hi ? [format %.4g $lo] : [format "%.4g to %.4g" $lo $hi]}
}

lassign $argv specdir run
set configs [lrange $argv 2 end]
if {[llength $configs] == 0 || ![file isdirectory $specdir]} {
    puts stderr "usage: tclsh tools/results_table.tcl SPEC_DIR RUN_NAME CONFIG..."
    exit 2
}

set corners {tt ss_cold ss_hot ff_hot}
puts "| row | limit | unit | [join $corners { | }] | samples | from |"
puts "|---|---|---|[string repeat ---| [llength $corners]]---|---|"
foreach c $configs {
    foreach row [specs $c] {
        set name [dict get $row name]
        lassign [split [dict get $row figure] .] bench figure
        set limit {}
        if {[dict get $row min] ne ""} { lappend limit ">= [dict get $row min]" }
        if {[dict get $row max] ne ""} { lappend limit "<= [dict get $row max]" }
        set limit [join $limit ", "]
        if {[dict get $row stretch]} { append limit " (stretch)" }
        set from [expr {$bench eq "model" ? "model" : ($bench eq "replicaloop" ? "sch" : "sch+ext")}]
        set cells {}
        set samples ""
        if {[dict get $row samples] ne ""} {
            set vals {}
            set n 0
            for {set s 1} {$s <= [dict get $row samples]} {incr s} {
                set v [values $specdir $bench "tt sample $s" $figure]
                if {[llength $v]} { incr n; lappend vals {*}$v }
            }
            set cells [lrepeat [llength $corners] ""]
            set samples [expr {$n ? "[span $vals] ($n of [dict get $row samples])" : "no figure"}]
        } else {
            foreach corner $corners {
                if {[dict get $row corners] ne "" && $corner ni [dict get $row corners]} {
                    lappend cells ""
                    continue
                }
                set v [values $specdir $bench $corner $figure]
                lappend cells [expr {[llength $v] ? [span $v] : "no figure"}]
            }
        }
        puts "| $name | $limit | [dict get $row unit] | [join $cells { | }] | $samples | $from |"
    }
}
puts ""
puts "Written by tools/results_table.tcl from $run."
