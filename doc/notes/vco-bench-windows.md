# vco bench: band windows for a bank slower in the middle

The band windows hold four periods of a log-linear fit between the slowest and fastest bands. The keeper ring is slower in its middle bands than that fit, and in attempt 3 of the keepers (note "Ring: band capacitors left on the node when off") band 11 at ss ran at 711 MHz and gave only two rising crossings in its 4 ns window, where the bench needs three. The bench stopped in its first band run.

Each window now holds 1.25 times the four fitted periods, with the 4 ns least window kept. The committed ring's middle bands run up to about a fifth under the fit. All three corners read every band with these windows in the `signoff sim` runs of 2026-12-24 (note "Ring: band capacitors left on the node when off").

The bench also prints the six varactor taps (figures vf0_v to vf16_v) from the end of its first run. The taps must be in the run's save list, since the deck saves only the vectors it reads. Without them the first run stopped with "no such vector as v(vf0)".
