# Logic testbench: unknown check

The reset check of the filter testbench failed although every output bit printed as 0 or 1. Icarus 13 returned 1 from `$isunknown` on a concatenation that contains `reg_rdata`, while the same call on each signal alone returned 0. The testbench now uses the reduction `(^{...}) === 1'bx`, which is X when any bit is X or Z, and it applies the check on every falling edge of the reference after reset as well as once in reset.
