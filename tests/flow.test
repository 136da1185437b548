package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow reports.tcl]
set scratch [makeDirectory flow_scratch]

proc case {name} {
    file join $::here fixtures $name
}

# a case with exact text replaced; every piece must be found
proc variant {name source replacements} {
    set channel [open [case $source] r]
    set text [read $channel]
    close $channel
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "variant $name: no text '$old' in $source"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# the endpoint rows of a timing case in reverse order
proc reversed {name source} {
    set channel [open [case $source] r]
    set lines [split [read $channel] \n]
    close $channel
    set rows [lsearch -all -regexp $lines {^\S+ \(output\) .*\((MET|VIOLATED)\)$}]
    set first [lindex $rows 0]
    set last [lindex $rows end]
    set lines [lreplace $lines $first $last {*}[lreverse [lrange $lines $first $last]]]
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# slack

test setup-known "worst setup slack 2.3569 ns" -body {
    flowreport::worst_slack [case flow_setup.log] max
} -match near -result {2.3569 0.00005}

test setup-reversed "the same worst with the worst row last" -body {
    flowreport::worst_slack [reversed setup_reversed.log flow_setup.log] max
} -match near -result {2.3569 0.00005}

test hold-known "worst hold slack 4.2521 ns, actual less required" -body {
    flowreport::worst_slack [case flow_hold.log] min
} -match near -result {4.2521 0.00005}

test hold-reversed "the same worst with the worst row last" -body {
    flowreport::worst_slack [reversed hold_reversed.log flow_hold.log] min
} -match near -result {4.2521 0.00005}

test setup-violated "a violated endpoint gives a negative worst" -body {
    flowreport::worst_slack [variant violated.log flow_setup.log {
        "sel[12] (output)                        8.0000    5.2122    2.7878 (MET)"
        "sel[12] (output)                        8.0000    8.4120   -0.4120 (VIOLATED)"
    }] max
} -match near -result {-0.412 0.00005}

test slack-wrong-check "a setup table read as hold fails" -body {
    flowreport::worst_slack [case flow_setup.log] min
} -returnCodes error -match glob -result {*is a max_delay/setup table, not min_delay/hold}

test slack-wrong-sign "a slack that does not follow from its times fails" -body {
    flowreport::worst_slack [variant sign.log flow_hold.log {"2.2530    4.2530" "2.2530   -4.2530"}] min
} -returnCodes error -match glob -result {*does not follow from*}

test slack-wrong-state "a negative slack marked MET fails" -body {
    flowreport::worst_slack [variant state.log flow_setup.log {
        "sel_b[2] (output)                       8.0000    4.1455    3.8545 (MET)"
        "sel_b[2] (output)                       8.0000    8.1455   -0.1455 (MET)"
    }] max
} -returnCodes error -match glob -result {*slack -0.1455 is marked MET}

test slack-garbled "a row whose time is no number fails" -body {
    flowreport::worst_slack [variant garbled.log flow_hold.log {"-2.0000    2.2521" "-2.0000    2.2x21"}] min
} -returnCodes error -match glob -result {*'2.2x21' is not a number}

test slack-unparsed "a stray line in the table fails" -body {
    flowreport::worst_slack [variant stray.log flow_hold.log {"sel[0] (output)" "sel[0] output"}] min
} -returnCodes error -match glob -result {*line 11 is not an endpoint row*}

test slack-short "fewer rows than endpoints fails" -body {
    flowreport::worst_slack [variant short.log flow_hold.log {"endpoints 3" "endpoints 4"}] min
} -returnCodes error -match glob -result {*times 3 endpoints of 4}

test slack-no-count "a log without the endpoint count fails" -body {
    flowreport::worst_slack [variant uncounted.log flow_hold.log {"endpoints 3" ""}] min
} -returnCodes error -match glob -result {*gives no endpoint count}

test slack-no-table "a log without a table fails" -body {
    flowreport::worst_slack [variant empty.log flow_hold.log {"min_delay/hold group virtual" "No paths found."}] min
} -returnCodes error -match glob -result {*holds no min_delay/hold endpoint}

test slack-missing "a missing log fails" -body {
    flowreport::worst_slack [file join $scratch none.log] max
} -returnCodes error -match glob -result {flow: no timing log at *none.log}

# parasitics

test annotated-known "a log with every driver annotated" -body {
    flowreport::annotated [case flow_setup.log]
} -result 1

test annotated-partial "an unannotated driver fails" -body {
    flowreport::annotated [variant partial.log flow_setup.log {"Found 0 partially" "Found 2 partially"}]
} -returnCodes error -match glob -result {flow: 2 partially unannotated drivers in *}

test annotated-absent "a log without the counts fails" -body {
    flowreport::annotated [variant unread.log flow_setup.log {"Found 0 unannotated drivers." ""}]
} -returnCodes error -match glob -result {*gives no count of unannotated drivers}

# routing and layout

test drc-known "three violations in the router's report" -body {
    flowreport::drc_count [case flow_route_drc.rpt]
} -result 3

test drc-clean "an empty report is a clean route" -body {
    flowreport::drc_count [makeFile "" clean.rpt $scratch]
} -result 0

test drc-garbled "a violation without its box fails" -body {
    flowreport::drc_count [variant nobox.rpt flow_route_drc.rpt {"	bbox = (42.4050, 36.4800) - (42.6950, 36.6200) on Layer met1" ""}]
} -returnCodes error -match glob -result {*line 7 starts a violation before the last one ended}

test drc-stray "an unknown line fails" -body {
    flowreport::drc_count [variant stray.rpt flow_route_drc.rpt {"violation type: Metal Spacing" "violation Metal Spacing"}]
} -returnCodes error -match glob -result {*line 7 is not part of a violation*}

test drc-missing "a missing report fails" -body {
    flowreport::drc_count [file join $scratch none.rpt]
} -returnCodes error -match glob -result {flow: no DRC report at *}

test metrics-known "DRC and antenna counts from the route metrics" -body {
    flowreport::route_metrics [case flow_route.json]
} -result {drc 3 antenna 1}

test metrics-no-key "metrics without the antenna count fail" -body {
    flowreport::route_metrics [variant noantenna.json flow_route.json {"detailedroute__antenna__violating__nets" "detailedroute__antenna__nets"}]
} -returnCodes error -match glob -result {*has no detailedroute__antenna__violating__nets}

test metrics-garbled "metrics that are no JSON fail" -body {
    flowreport::route_metrics [variant cut.json flow_route.json {"\"detailedroute__route__net\": 89," "\"detailedroute__route__net\": 89"}]
} -returnCodes error -match glob -result {*is not a JSON object}

test metrics-not-count "a count that is no integer fails" -body {
    flowreport::route_metrics [variant fraction.json flow_route.json {"\"detailedroute__route__drc_errors\": 3" "\"detailedroute__route__drc_errors\": 2.5"}]
} -returnCodes error -match glob -result {*is '2.5', not a count}

test layout-known "four KLayout items, one of multiplicity 2" -body {
    flowreport::layout_count [case flow_drc.lyrdb]
} -result 4

test layout-clean "an empty item list" -setup {
    set channel [open [case flow_drc.lyrdb] r]
    set text [regsub {<items>.*</items>} [read $channel] "<items>\n </items>"]
    close $channel
    set path [makeFile $text clean.lyrdb $scratch]
} -body {
    flowreport::layout_count $path
} -result 0

test layout-truncated "a report cut short fails" -body {
    flowreport::layout_count [variant truncated.lyrdb flow_drc.lyrdb {"</report-database>" ""}]
} -returnCodes error -match glob -result {*is not a whole KLayout report database}

test layout-no-category "an item without a category fails" -body {
    flowreport::layout_count [variant uncategorised.lyrdb flow_drc.lyrdb {"<category>'m1.6'</category>" ""}]
} -returnCodes error -match glob -result {*has an item without a category}

test layout-missing "a missing report fails" -body {
    flowreport::layout_count [file join $scratch none.lyrdb]
} -returnCodes error -match glob -result {flow: no KLayout DRC report at *}

test violations-sum "the three counts, the router's report agreeing with its metrics" -body {
    flowreport::violations [case flow_route_drc.rpt] [case flow_route.json] [case flow_drc.lyrdb]
} -result {routing 3 antenna 1 layout 4}

test violations-disagree "a report and metrics that disagree fail" -body {
    flowreport::violations [makeFile "" clean.rpt $scratch] [case flow_route.json] [case flow_drc.lyrdb]
} -returnCodes error -result {flow: clean.rpt lists 0 violations, the metrics 3}

cleanupTests
