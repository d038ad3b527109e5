# Tests of the predicted-against-extracted comparison (checks/predict_vs_extracted.tcl):
# a case just past the tolerance in both orders, a missing, repeated or garbled figure.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks predict_vs_extracted.tcl]

test inside-tol "0.0999 mV apart passes" -body {
    compare::verdict 63.8416 63.9415
} -result {}

test past-tol-high "0.1001 mV above passes no more" -body {
    compare::verdict 63.9417 63.8416
} -match glob -result {predicted 63.9417 mV, extracted 63.8416 mV: 0.1001 mV apart*}

test past-tol-low "0.1001 mV below fails too" -body {
    compare::verdict 63.8416 63.9417
} -match glob -result {predicted 63.8416 mV, extracted 63.9417 mV: 0.1001 mV apart*}

test excess-left-out "a prediction without the excess (1.25 % of 63 mV) fails" -body {
    expr {[compare::verdict 63.0531 63.842] ne ""}
} -result 1

test figure-read "a figure is read from a bench log" -body {
    compare::figure "ratio = 11.636\ndvbe25_mV = 63.842\nexcess_err_mV = 0.14\n" dvbe25_mV
} -result 63.842

test figure-missing "a log without the figure is an error" -body {
    compare::figure "ratio = 11.636\n" dvbe25_mV
} -returnCodes error -result {no line "dvbe25_mV = ..."}

test figure-twice "a figure printed twice is an error" -body {
    compare::figure "dvbe25_mV = 63.8\ndvbe25_mV = 63.9\n" dvbe25_mV
} -returnCodes error -result {"dvbe25_mV" printed more than once}

test figure-garbled "a figure that is not a number is an error" -body {
    compare::figure "dvbe25_mV = nan(ind)\n" dvbe25_mV
} -returnCodes error -result {"dvbe25_mV = nan(ind)" is not a number}

test log-missing "a missing run log fails the check" -body {
    compare::main $root chip_a [file join $root build nokit run.log]
} -output "PREDICT FAIL chip_a: cannot read [file join $root build nokit run.log]\n" -result 1

cleanupTests
