set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in its own tclsh, so that a file that dies is counted
# as a failure instead of ending the whole suite.
foreach path [lsort [glob -directory $here *.test]] {
    set name [file tail $path]
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output

    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total ok skipped bad]} {
        puts "$name: no summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $ok
    incr failed $bad

    # A skipped test never ran, so it is not allowed to pass quietly
    if {$skipped} {
        puts "$name: $skipped skipped, counted as failures"
        incr failed $skipped
    }
    if {$status && $bad == 0} {
        puts "$name: exited with an error after its summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
