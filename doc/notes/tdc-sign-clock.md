# Sign flop clocked after the comparators

The sign flop was clocked from the comparator clock through a clkdlybuf4s25_1, so that the arbiter had settled before the flop took sign. That clock is itself twelve line stages and two buffers behind stop, and the detector's reset, which clears the arbiter and with it sign, runs from the same stop edge through a clkdlybuf4s50_1 and the flops' reset. The two delays left little time between the flop's clock edge and the first change of its input. A loss of that margin turns every positive error negative and drives the fine code to a rail.

The flop is now clocked by stop through two small inverters, and a matching gate load sits on start. The tdc bench prints the margin as sign_margin_ps. In the sign-off run of commit 22f9ca8 (tdc bench, schematic) it is 635.7, 846.4 and 486.4 ps at tt, ss and ff, against 63.4, 102.3 and 41.7 ps with the old delayed clock in the fault run of that sign-off run (tests/faults/tdc_sign_clock_delayed.patch). The earlier clock costs setup time instead, which is now set by the arbiter at the ±2 ps errors and is 128.1, 115.2 and 74.7 ps at tt, ss and ff in the same run. No sign was wrong at 2 ps and beyond at any corner.
