# Bench runner: gmin stepping warning read as a failure

The first full transistor loop ran to its end, but the bench failed it, because the log check matched the word "failed" in "Warning: Dynamic gmin stepping failed". ngspice goes on to source stepping after that warning, and the operating point was found. The check now looks for errors, fatal messages, failed measures, a time step too small, a singular matrix and unknown subcircuits, and no longer for the bare word.
