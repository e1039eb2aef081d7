# Divider restart latency

What failed: with every flip-flop of the 2/3-cell chain restarted at zero and start released straight into the cells, the first divided edge came 7, 8, 9, 10, 7, 8, 9, 10 and 15 clk edges after start fell for N = 8 to 16, in a logic-level model of the chain. The detector needs the same count for every N, so that a restart lines the divided edge up with the next reference edge.

Cause: the all-zero state is the state one clk edge after a divided edge only when n2 is low. With n2 set, cell 2 is inside its swallow at that point, so the first period lost four clk cycles. The release was also asynchronous, which left the first count one edge short.

Fix: the restart state is now the state one edge after a divided edge. While restart is high, the second flip-flop of cell 2 is held at n2 and the others are held at zero. start is retimed by a flip-flop on clk, which adds the missing edge and makes the release synchronous. Now the first divided edge comes N clk edges after start falls for every N. The divider bench showed this at tt, then from both a 50 ohm source and the ring, and it now runs from the ring alone (note "Divider bench: restarts on reference edges"). When start falls less than about 40 ps before a clk edge, that edge is missed and the count is N + 1.

Run not recorded. The model and the bench runs came before commit d35ebe0, which added this note.
