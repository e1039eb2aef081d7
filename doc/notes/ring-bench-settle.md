# Oscillator bench: first code after a band change

The first fine step of each sweep read -0.3 to -1.1 MHz. After a band change the ring's common mode and the varactor control lines take several nanoseconds to settle, and the first window began 3 ns after the change. The first code of each sweep now waits 20 ns, and every band change in the band sweep waits 5 ns.

Run not recorded. The runs came before commit 4def35e, which added this note.
