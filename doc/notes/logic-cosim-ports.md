# Logic through d_cosim: port width

The loop harness first had one 37-bit output vector. Under ngspice's Icarus shim (ivlng) the transient never got past its first step and used the CPU until it was stopped. The shim holds each port value in one 32-bit word, and its output loop never clears a changed bit above bit 31, so it spins. The harness now drives two output ports, `out_vec` (band, fine thermometer and binary bits, 25 bits) and `status_vec` (divider ratio, div_start, lock, lost_lock and state, 12 bits). The SPICE instance lists the nodes in the same order as before, because the first node of a bracket is the most significant bit of the first port and the ports follow in declaration order.

Extra entries of `sim_args` after the vvp file reach the simulation as plusargs, with or without commas between the quoted strings.
