# Shared end of the project's Tcl test files: tcltest's clean-up, then the plain closing line
# 'N passed, N failed' and an exit status of 1 when any test failed. AFTER runs after clean-up.
proc finish_tests {{after {}}} {
    set passed $::tcltest::numTests(Passed)
    set failed $::tcltest::numTests(Failed)
    ::tcltest::cleanupTests
    uplevel #0 $after
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
