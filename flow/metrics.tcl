# Figures of the flow bench from the metrics files that ORFS writes

namespace eval flow {
    variable corners {slow fast}
}

# ORFS writes some keys twice in one file (the antenna counts), and the later one is final.
proc flow::metric {text key} {
    set found ""
    foreach {all name value} [regexp -all -inline {"([^"]+)"\s*:\s*([^,\n\}]*)} $text] {
        if {$name eq $key} {
            set found [string trim $value]
        }
    }
    if {$found eq ""} {
        error "no metric $key"
    }
    # OpenSTA gives 1e+30 where nothing was timed
    if {![regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $found] || abs($found) >= 1e29} {
        error "metric $key is not a finite number: $found"
    }
    return $found
}

proc flow::count {text key} {
    set value [metric $text $key]
    if {![string is entier -strict $value] || $value < 0} {
        error "metric $key is not a count: $value"
    }
    return $value
}

# check is setup or hold
proc flow::worst_slack {text check} {
    variable corners
    set worst ""
    foreach corner $corners {
        set slack [metric $text "finish__timing__${check}__ws__corner:$corner"]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

proc flow::violations {text} {
    expr {[count $text detailedroute__route__drc_errors]
          + [count $text detailedroute__antenna__violating__nets]}
}

proc flow::read_file {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The bench's three lines from a flow's log folder
proc flow::figures {logs} {
    set final [read_file [file join $logs 6_report.json]]
    set route [read_file [file join $logs 5_2_route.json]]
    set lines [list "setup_slack_ns = [worst_slack $final setup]" \
                    "hold_slack_ns = [worst_slack $final hold]" \
                    "route_violations = [violations $route]"]
    return [join $lines \n]
}
