# Sign-off run on two cores: oscillator bench timed out

On a two-core machine the `make test` run of CI ended in SIGNOFF FAIL after 71 minutes. The sign-off command runs two bench corners at a time there. A rerun on a clean clone held to two cores (`taskset -c 0,1`) showed the cause: the vco bench took 15 minutes at ss and ran past its 20-minute allowance at tt and ff, where the band and fine sweeps alone took 9.6 and about 11 minutes. The tdc bench took 15 to 16.5 minutes a corner in that run, against the default allowance of 30. The commit of the CI run and of the rerun is not recorded. Both came before commit da0cdcb, which added this note.

The vco bench now has 90 minutes and the tdc bench 45. The vco bench's settled readings (note "Oscillator bench: readings taken during the varactor rails' recovery") made it longer, up to 40 minutes at ff with other runs beside it, in a run not recorded. The loop bench, which would have run past its 60 minutes in the same run, has 150 (note "Loop bench run time"). A whole sign-off run on two cores now needs more than the two hours that CI allows, so CI needs a machine of eight cores until the loop bench's cost is cut (signoff/pending ci_bench_budget).
