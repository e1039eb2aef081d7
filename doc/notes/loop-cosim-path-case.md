# Logic path with capitals: no logic in the loop

Six loop runs made from copies of the project in folders whose names held capitals never restarted the divider. The ring ran at its band 0 speed of 1.37 GHz, every code from the logic stayed 0, and the bench failed on the measure of div_start. The same deck with the logic's vvp file copied to a lowercase path loaded the logic and ran. The commit of those copies is not recorded. The runs came before commit b2e4566, which added this note.

ngspice lowercases the deck as it reads it, quoted strings included, so the d_cosim model was given a path that does not exist. It then loads no logic at all, and warns only of mismatched port counts (27/0 inputs and 37/0 outputs), which the run's log check already treats as a failure.

The loop library now refuses a logic path with capitals and says why (tests/loop.test, logic-path-capitals). The sign-off folders (build/signoff/euclase/...) are lowercase, so a clone in a lowercase path is needed.
