# Test files that passed with a failed case

A planted failing case added to a copy of tests/tdc_decode.test printed "Failed 1", yet the file exited 0, so `make unit` would have passed it. tests/loop.test and tests/spice.test did the same. Each ended with `cleanupTests` and then `exit [expr {$::tcltest::numTests(Failed) > 0}]`, but cleanupTests resets the counts, so the exit status was always 0.

Each test file now reads the failure count before cleanupTests and exits with it, as tests/measure.test already did. `make unit` applies the planted case to a copy through tools/planted.sh and fails unless the test file then reports that case as failed (note "Planted case: any failure counted as a catch").
