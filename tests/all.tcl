# Runs every test file and ends with one line of counts.
package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -tmpdir [file join [pwd] build tests] -singleproc 1
file mkdir [configure -tmpdir]

set passed 0
set failed 0
foreach path [lsort [glob -directory [configure -testdir] *.test]] {
    set output [exec [info nameofexecutable] $path -tmpdir [configure -tmpdir] 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$path: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
