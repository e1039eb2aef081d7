# Edge times moved by the time step

With trap integration and a 200 ps maximum step, the detector's output interval was off by up to 15 ps against a run at a 2 ps step. The error changed from cycle to cycle, so codes were non-monotonic over a 10 ps staircase.

The step controller lets a long step run into the start of an internal edge. Forcing 5 ps breakpoints around every pair of edges fixed the accuracy, but ngspice cuts its step after each breakpoint, and the bench took 8 minutes.

The bench now sets trtol to 1 with a 100 ps maximum step. Edge intervals stay within 2 ps of the 2 ps-step run, and the bench takes about 2 minutes at the typical corner.

Run not recorded. The runs came before commit 4def35e, which added this note.
