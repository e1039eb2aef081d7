# Logic plusarg holding a path read as an expression

The first two-run loop bench at tt (`signoff sim` on the working tree of 2026-12-24, before commit c3e2bb0) stopped in both runs at the d_cosim model line with "Undefined parameter", naming the first folder of the run's path. The harness was given the integrator log's absolute path as `+integrator_log=/<run folder>/settling_integrator.txt`, and ngspice, in the hsa compatibility mode that signoff sets, reads a `name=` followed by a path inside a model line as an expression, so the path became a division of undefined parameters. Numeric plusargs and the vvp path, which has no equals sign, were unaffected.

A plusarg whose value is a path is now written without the equals sign (`+integrator_log/<run folder>/settling_integrator.txt`), and the harness reads it with `$value$plusargs("integrator_log%s", ...)`.

The same run showed a scripting fault of the side-by-side runner. Tcl refuses `open |ngspice ... >& log` for reading, since the pipe then has no output. Each run is started through `sh -c` with its own redirection, and tests/spice.test runs two stand-in simulators side by side, one failing, and checks that each keeps its own start-up folder.
