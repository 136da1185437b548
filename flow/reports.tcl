package require json

namespace eval flowreport {}

proc flowreport::fail {message} {
    return -code error -level 2 "flow: $message"
}

proc flowreport::read_text {path what} {
    if {![file readable $path]} {
        fail "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc flowreport::require_number {text what} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        fail "$what '$text' is not a number"
    }
    return $text
}

# parasitics from the routed SPEF must reach every driver
proc flowreport::annotated {path} {
    set text [read_text $path "timing log"]
    foreach kind {unannotated {partially unannotated}} {
        if {![regexp -line "^Found (\\d+) $kind drivers\\.\$" $text -> count]} {
            fail "[file tail $path] gives no count of $kind drivers"
        }
        if {$count != 0} {
            fail "$count $kind drivers in [file tail $path]"
        }
    }
    return 1
}

# worst slack of the endpoint table that report_checks -format end writes
proc flowreport::worst_slack {path check} {
    set headers {max max_delay/setup min min_delay/hold}
    if {![dict exists $headers $check]} {
        fail "check '$check' is neither max nor min"
    }
    set wanted [dict get $headers $check]
    set text [read_text $path "timing log"]
    if {![regexp -line {^endpoints (\d+)$} $text -> expected]} {
        fail "[file tail $path] gives no endpoint count"
    }

    set worst ""
    set endpoints {}
    set state outside
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[regexp {^(max_delay/setup|min_delay/hold) group \S+$} $line -> kind]} {
            if {$kind ne $wanted} {
                fail "[file tail $path] line $number is a $kind table, not $wanted"
            }
            set state header
            continue
        }
        if {$state eq "outside"} {
            continue
        }
        if {$line eq ""} {
            if {$state eq "rows"} {
                set state outside
            }
            continue
        }
        if {$state eq "header"} {
            if {[regexp {^-+$} $line]} {
                set state rows
            } elseif {![regexp {^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack)$} $line]} {
                fail "[file tail $path] line $number is not a table header: $line"
            }
            continue
        }
        if {![regexp {^(\S+) \([^)]+\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line -> endpoint required actual slack state_word]} {
            fail "[file tail $path] line $number is not an endpoint row: $line"
        }
        foreach value [list $required $actual $slack] {
            require_number $value "[file tail $path] line $number"
        }
        if {$check eq "max"} {
            set margin [expr {$required - $actual}]
        } else {
            set margin [expr {$actual - $required}]
        }
        if {abs($margin - $slack) > 2e-4} {
            fail "[file tail $path] line $number: slack $slack does not follow from $required and $actual"
        }
        if {($state_word eq "MET") != ($slack >= 0)} {
            fail "[file tail $path] line $number: slack $slack is marked $state_word"
        }
        if {$endpoint ni $endpoints} {
            lappend endpoints $endpoint
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        fail "[file tail $path] holds no $wanted endpoint"
    }
    if {[llength $endpoints] != $expected} {
        fail "[file tail $path] times [llength $endpoints] endpoints of $expected"
    }
    return $worst
}

# violations in the detailed router's DRC report; an empty report is a clean route
proc flowreport::drc_count {path} {
    set text [read_text $path "DRC report"]
    set count 0
    set expect type
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        switch -regexp -- $line {
            {^violation type: \S} {
                if {$expect ne "type"} {
                    fail "[file tail $path] line $number starts a violation before the last one ended"
                }
                incr count
                set expect sources
            }
            {^srcs:} {
                if {$expect ne "sources"} {
                    fail "[file tail $path] line $number has sources out of place"
                }
                set expect box
            }
            {^bbox = \( *-?[0-9.]+, *-?[0-9.]+\) - \( *-?[0-9.]+, *-?[0-9.]+\) on Layer \S+$} {
                if {$expect ne "box"} {
                    fail "[file tail $path] line $number has a box out of place"
                }
                set expect type
            }
            default {
                fail "[file tail $path] line $number is not part of a violation: $line"
            }
        }
    }
    if {$expect ne "type"} {
        fail "[file tail $path] ends inside a violation"
    }
    return $count
}

# the detailed route stage's DRC and antenna counts from its metrics
proc flowreport::route_metrics {path} {
    set text [read_text $path "route metrics"]
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        fail "[file tail $path] is not a JSON object"
    }
    set result {}
    foreach {name key} {drc detailedroute__route__drc_errors antenna detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            fail "[file tail $path] has no $key"
        }
        set value [dict get $metrics $key]
        if {![string is digit -strict $value]} {
            fail "[file tail $path]: $key is '$value', not a count"
        }
        dict set result $name [scan $value %d]
    }
    return $result
}

# items of a KLayout report database, each counted by its multiplicity
proc flowreport::layout_count {path} {
    set text [string trim [read_text $path "KLayout DRC report"]]
    if {![string match {<?xml*} $text] || ![regexp {<report-database>.*</report-database>$} $text]} {
        fail "[file tail $path] is not a whole KLayout report database"
    }
    if {[regexp {<items\s*/>} $text]} {
        return 0
    }
    if {![regexp {<items>(.*)</items>} $text -> items]} {
        fail "[file tail $path] has no items section"
    }
    set count 0
    set opened [regexp -all {<item>} $items]
    set bodies [regexp -all -inline {<item>(.*?)</item>} $items]
    if {[llength $bodies] / 2 != $opened} {
        fail "[file tail $path] has an unclosed item"
    }
    foreach {- body} $bodies {
        if {![regexp {<category>[^<]+</category>} $body]} {
            fail "[file tail $path] has an item without a category"
        }
        set multiplicity 1
        if {[regexp {<multiplicity>([^<]*)</multiplicity>} $body -> multiplicity]} {
            if {![string is digit -strict $multiplicity] || $multiplicity == 0} {
                fail "[file tail $path] has an item of multiplicity '$multiplicity'"
            }
        }
        incr count [scan $multiplicity %d]
    }
    if {[string trim [regsub -all {<item>.*?</item>} $items ""]] ne ""} {
        fail "[file tail $path] has text between its items"
    }
    return $count
}

proc flowreport::violations {drc_path metrics_path layout_path} {
    set routing [drc_count $drc_path]
    set metrics [route_metrics $metrics_path]
    if {$routing != [dict get $metrics drc]} {
        fail "[file tail $drc_path] lists $routing violations, the metrics [dict get $metrics drc]"
    }
    return [dict create routing $routing antenna [dict get $metrics antenna] layout [layout_count $layout_path]]
}
