# Oscillator bench: pushing through vk and at every corner

The pushing case of the vco bench holds the 800 MHz code (band800 at the fine code nearest 800 MHz). After a 60 ns start it reads the ring's frequency, the phase[0] buffer's delay and the time mean of vk over a 10 ns window in five segments: at rest, with 50 µA pushed into xring.vk by a current source of the bench, and with the ring's supply (vdda), the buffers' supply and var_bias's supply each 50 mV up in turn. The current source is an open circuit wherever it is zero, so the ring's netlist is simulated as it is and every other segment sees the unchanged circuit. A top-level element reaches the ring-level node through its flattened name xring.vk, which a small deck confirmed before the bench used it.

| figure | meaning |
|---|---|
| vk_v | vk at rest |
| vk_move_mv | vk's move under the bench's current, as read in the run |
| vk_mhz_per_v | the ring's frequency against vk over that move |
| vk_supply_ratio | vk's move per volt of vdda, from the vdda segment |
| push_ring_vk_mhz_per_v | vk_mhz_per_v times vk_supply_ratio |
| push_ring_vk_share_pct | push_ring_vk_mhz_per_v against push_ring_mhz_per_v |

The slope on vk takes the move read in the run, not the one the current would give on a known source, so it holds for any circuit that drives vk. A move under 1 mV stops the bench. CI's bench runs the case at tt. `make vco-table` runs it at tt, ss and ff, and tools/record_tables.tcl writes the three corners' figures into doc/tables/supply_pushing.txt with the commit line of the band tables.

## Timing and size of the move

vk jumps within 1.5 ns of a current step and then creeps for about 5 ns more while the plates follow it through their keepers. On the divider of commit 22c2bac, 100 µA moved vk 52 mV at once and 76 mV in all, and the ring's frequency was still rising 15 ns after the step. The vk segment and the one after it therefore wait 20 ns, and the others 10 ns. var_bias's supply leaves a slower tail, under its rest frequency by 0.3 to 0.5 MHz 5 to 15 ns after it returns, so the vk segment comes right after the rest segment and ahead of the supply steps. The case runs 170 ns instead of 150, which added about 13 s to the bench at tt.

The ring's frequency bends upwards with vk. Scratch decks of the push deck at tt on the divider, with the vk segment last and 10 ns of wait, read 102 MHz/V over 37 mV and 122 MHz/V over 74 mV once the drift of a deck with no current was taken off. vdda's 50 mV moves vk by 19 mV on the divider, so the bench pushes 50 µA, which moves vk about 38 mV there.

## Figures at tt

Schematic with wire estimates, tt.

| ring | run | vk | vk move | ring against vk | vk against vdda | ring against vdda | through vk |
|---|---|---|---|---|---|---|---|
| divider of commit 22c2bac | scratch copy of the bench's push deck, final segment order | 0.681 V | 38.2 mV | 109.3 MHz/V | 0.385 | 87.2 MHz/V | 42.1 MHz/V (48.3 %) |
| follower reference of its first form, not kept (note "Ring: a bottom plate level that does not follow the supply, not kept") | `signoff sim` of the bench, 2026-12-25 | 0.643 V | 49.8 mV | 84.8 MHz/V | 0.081 | 80.0 MHz/V | 6.9 MHz/V (8.6 %) |

50 µA into the follower's vk moves it 49.8 mV, about 1.0 kΩ, where that ring's note gives 0.66 kΩ from a current drawn out of vk, so the follower is stiffer one way than the other.

## Failure on the way

The first bench run at tt (`signoff sim` of 2026-12-25 on the divider of commit 22c2bac) stopped in this case with "window_mean: samples do not cover [1.4e-7, 1.5000000000000002e-7]". The last segment ends at a time that Tcl writes with a rounding past the simulator's stop as wrdata prints it (150.0 ns). window_mean now accepts a window that ends within a millionth of its length past the last sample.
