# Loop fit: three readings in one deck

The loop bench fits the 800 MHz preset before its closed-loop runs. The fit reads the ring after var_bias and the off capacitors' keeper nodes have settled, from 62 ns in a deck started with uic (design note "Loop bench: ring fit read before the varactor bias settles"), so each deck pays about 62 ns of start-up for 12 ns of reading.

With a band search, a secant over codes 96 and 160 and up to two corrections, the fit took 17.7, 20.3 and 19.2 CPU minutes at tt, ss and ff in the sign-off run of commit 0ff4dff. Trimmed to a band from the corner's nominal table, a secant pair run side by side and one correction, it still took 516 and then 652 CPU seconds at tt (`signoff sim` on the working tree, 2026-12-24, the second with the reading shortened to 12 ns), because each of the three decks needs its own start-up. Dropping the divider from the secant decks saves 16 % of a deck (62.5 against 52.6 s for 30 ns at tt), which was not enough.

The fit now reads three codes of the predicted band in one deck: the corner's nominal code less 40 from 62 to 74 ns, that code plus 40 from 94 to 106 ns, and the nominal code from 126 to 138 ns, each later code 20 ns after its switch. The preset solves the parabola through the three readings, and its slope there sets the gain register. If the secant puts the code outside 40 to 215, the band walks and the deck is read again at codes 88, 168 and 128. A corner outside the nominal table is searched band by band as before.

| tt, band 14 | three decks | one deck |
|---|---|---|
| frequency at code 167 | 799.953 MHz | 799.958 MHz |
| bend | 54.7 Hz a code squared | 44.8 Hz a code squared |
| preset | 167.23 | 167.21 |
| ring decks, CPU | about 600 s | 333 s |

Both columns are `signoff sim` runs on the working tree of 2026-12-24, the one-deck column through the loop library alone with the same header and netlist. The tdc step fit adds about 60 to 70 s.
