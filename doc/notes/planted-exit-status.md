# Planted case: any failure counted as a catch

tools/planted.sh applies each patch in tests/planted to a copy of the project and runs the command named in the patch header. It counted any non-zero exit of that command as a catch. A crash, an error in the test file before the planted case ran, or a missing tclsh (exit 127) therefore passed `make planted` and `make unit` although the planted case never failed.

The patch header now names the case that must fail (`case: planted-wrong-step`, beside `command:`). The patch either adds a tcltest case of that name or changes product code, in which case a test file of the patched copy must hold the case (tests/planted/oscillator_sign_flipped.patch, count_off_by_one.patch and correction_sign_inverted.patch are of the second kind). A catch needs a non-zero exit and tcltest's failure line for that case (`==== planted-wrong-step ... FAILED`) in the command's log. A patch without a case line, a log without that line, or a command that passes makes planted.sh exit non-zero, and where the command ran and failed, the last lines of its log are printed.

## Check

These runs were made on copies of the working tree at commit d6bc257 with this change and other uncommitted edits. No other patch was tried.

| run | result |
|---|---|
| `make planted`, with a stub tclsh that exits 127 first on PATH | fails, exit status 127 and no failure line for planted-wrong-step |
| `make planted`, with the normal PATH | passes, planted-wrong-step caught at exit status 1 |
| tools/planted.sh, with the case line removed from the patch | fails, no case named |
| tools/planted.sh, with the case line naming a case the patch does not add | fails, case not added |
| tools/planted.sh, with the command pointed at a test file that does not exist | fails, exit status 1 and no failure line |
| the previous tools/planted.sh, with the stub tclsh | passes, the patch reported as caught |
