proc route_violations {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [regexp -all -line {^\s*violation type:} $text]
}

proc slack_figures {text} {
    foreach name {cells flip_flops setup_slack_slow setup_slack_fast hold_slack_slow hold_slack_fast} {
        set found [regexp -all -line -inline "^$name = (.*)\$" $text]
        if {[llength $found] != 2} {
            error "$name is printed [expr {[llength $found] / 2}] times"
        }
        set value [string trim [lindex $found 1]]

        # an unconstrained path reports a slack of about 1e30
        if {$name in {cells flip_flops}} {
            set valid [string is integer -strict $value]
        } else {
            set valid [expr {[regexp {^-?[0-9.]+([eE][-+]?[0-9]+)?$} $value]
                             && [string is double -strict $value] && abs($value) < 1e6}]
        }
        if {!$valid} {
            error "$name is not a number: $value"
        }
        dict set figures $name $value
    }

    foreach check {setup hold} {
        dict set figures ${check}_slack [expr {min([dict get $figures ${check}_slack_slow],
                                                   [dict get $figures ${check}_slack_fast])}]
    }
    return $figures
}
