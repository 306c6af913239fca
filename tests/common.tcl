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

# A fresh temporary folder for a test file's runs (luzia_test_TAG_PID under TMPDIR or /tmp), made
# tcltest's own; returns its path, for finish_tests to remove.
proc test_tmpdir {tag} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set tmp [file join $base luzia_test_${tag}_[pid]]
    file mkdir $tmp
    ::tcltest::configure -tmpdir $tmp
    return $tmp
}
