package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench logic.tcl]
set scratch [makeDirectory logic_scratch]

proc lines {args} {
    join $args "\n"
}

# run output

test figures-clean "a clean run gives its figure" -body {
    logic::figures [lines {failures = 0}] run.log {failures}
} -result {failures 0}

test figures-counted "failure and unknown lines agree with the figures" -body {
    logic::figures [lines {FAIL dropout: no RSTN rise} {UNKNOWN reset_pins_follow: change} {FAIL trip_c3: late} {failures = 2} {reset_unknowns = 1}] run.log {failures reset_unknowns}
} -output "FAIL dropout: no RSTN rise\nUNKNOWN reset_pins_follow: change\nFAIL trip_c3: late\n" -result {failures 2 reset_unknowns 1}

test figures-failures-short "fewer failure lines than the figure fails" -body {
    logic::figures [lines {FAIL dropout: no RSTN rise} {failures = 2}] run.log {failures}
} -returnCodes error -output "FAIL dropout: no RSTN rise\n" -result {logic: run.log gives failures = 2 but 1 failure lines}

test figures-unknowns-short "more unknown lines than the figure fails" -body {
    logic::figures [lines {UNKNOWN start: time 0} {UNKNOWN start: change} {failures = 0} {reset_unknowns = 1}] run.log {failures reset_unknowns}
} -returnCodes error -output "UNKNOWN start: time 0\nUNKNOWN start: change\n" -result {logic: run.log gives reset_unknowns = 1 but 2 unknown lines}

test figures-missing "a run without its figure fails" -body {
    logic::figures [lines {FAIL dropout: no RSTN rise}] run.log {failures}
} -returnCodes error -output "FAIL dropout: no RSTN rise\n" -result {logic: no failures in run.log}

test figures-missing-reset "a reset run without reset_unknowns fails" -body {
    logic::figures [lines {failures = 0}] run.log {failures reset_unknowns}
} -returnCodes error -result {logic: no reset_unknowns in run.log}

test figures-unexpected "a line of any other form fails" -body {
    logic::figures [lines {failures = 0} {bench/logic_tb.sv:480: $finish called at 5 (1ps)}] run.log {failures}
} -returnCodes error -match glob -result {logic: unexpected line in run.log: bench/logic_tb.sv:480*}

test figures-garbled "a figure that is no count fails" -body {
    logic::figures [lines {failures = -1}] run.log {failures}
} -returnCodes error -result {logic: unexpected line in run.log: failures = -1}

test figures-repeated "a figure given twice fails" -body {
    logic::figures [lines {failures = 0} {failures = 3}] run.log {failures}
} -returnCodes error -result {logic: unexpected line in run.log: failures = 3}

test figures-not-asked "reset_unknowns in the bench run fails" -body {
    logic::figures [lines {failures = 0} {reset_unknowns = 0}] run.log {failures}
} -returnCodes error -result {logic: unexpected line in run.log: reset_unknowns = 0}

# tools

test run-tool-fails "a simulator that exits with an error fails" -body {
    logic::run [file join $scratch missing.log] vvp -n [file join $scratch missing.vvp]
} -returnCodes error -match glob -result {logic: vvp failed*}

test bench-missing-params "a missing parameter file stops the bench" -body {
    logic::bench [file join $scratch missing] [file join $scratch none.params]
} -returnCodes error -match glob -result {logic: vvp failed*}

# whole bench on figures other than the typical ones

test bench-other-figures "the exact test set with response delays gives no failures" -setup {
    set handle [open [file join $here cases model_exact.params] r]
    set text [read $handle]
    close $handle
    regsub -line {^delay_rise .*$} $text {delay_rise 3.1e-5} text
    regsub -line {^delay_fall .*$} $text {delay_fall 4.3e-6} text
    set path [file join $scratch delayed.params]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
} -body {
    logic::bench [file join $scratch delayed] $path
} -result {failures 0 reset_unknowns 0}

cleanupTests
