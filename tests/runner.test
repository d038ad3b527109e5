# Tests of the test runner's readers (tests/run.tcl): a summary it can't read,
# a skipped test and a verdict that disagrees with the failures must all fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] run.tcl]

test tcl-summary-read "a tcltest summary gives passed, failed and the failed names" -body {
    runner::tcltest_counts "==== eq10-25C Eq. 10 at 25 C FAILED\nrun.test:\tTotal\t5\tPassed\t4\tSkipped\t0\tFailed\t1\n"
} -result {4 1 eq10-25C}

test tcl-no-summary "a crashed suite with no summary line is an error" -body {
    runner::tcltest_counts "can't find package tcltest"
} -returnCodes error -result {no tcltest summary line}

test tcl-skipped "a skipped tcltest case is an error" -body {
    runner::tcltest_counts "x.test:\tTotal\t3\tPassed\t2\tSkipped\t1\tFailed\t0\n"
} -returnCodes error -match glob -result {1 tests skipped*}

test py-ok "a clean unittest run gives all passed" -body {
    runner::unittest_counts "test_a (t.T.test_a) ... ok\n\n----\nRan 2 tests in 0.1s\n\nOK\n"
} -result {2 0 {}}

test py-failed "a failed and an errored unittest case are both named" -body {
    runner::unittest_counts "FAIL: test_b (t.T.test_b)\nERROR: test_c (t.T.test_c)\nRan 3 tests in 0.1s\n\nFAILED (failures=1, errors=1)\n"
} -result {1 2 {test_b test_c}}

test py-skipped "a skipped unittest case is an error" -body {
    runner::unittest_counts "Ran 3 tests in 0.1s\n\nOK (skipped=1)\n"
} -returnCodes error -match glob -result {*skipped*}

test py-verdict-disagrees "OK with a FAIL header is an error" -body {
    runner::unittest_counts "FAIL: test_b (t.T.test_b)\nRan 3 tests in 0.1s\n\nOK\n"
} -returnCodes error -match glob -result {verdict OK disagrees*}

test py-no-summary "a unittest crash before its summary is an error" -body {
    runner::unittest_counts "Traceback (most recent call last):\nImportError: no module klayout\n"
} -returnCodes error -result {no unittest summary line}

test misses-garbled "an unreadable line in the misses list is an error" -body {
    set f [makeFile "onlyoneword\n" misses_garbled]
    runner::misses $f
} -returnCodes error -match glob -result {*unreadable line*}

cleanupTests
