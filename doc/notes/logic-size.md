# Logic size after synthesis

Yosys with read_slang, synth and abc mapped onto the tt sky130_fd_sc_hd library gives 8,264 cells (59,700 µm² of cell area) for the whole logic, against about 1,500 planned. The same run on the logic before the sequencer was built gives 2,646. By module the sequencer takes 5,303, the filter 1,633 and the gain table 774. About 1,150 of the sequencer's cells are the shared combinational divider (20 bits by 16) for the normalisation slopes, the drift correction and the gain; the rest is the pitch and correction products and the state's muxing. These are cell counts from synthesis alone. The OpenROAD flow has not been run, so placed area, timing at 50 MHz and power are not known. A divider that takes one bit a cycle, and one shared pitch product, would remove much of it, at the cost of a longer gap between normalisation pairs. The synthesis runs are not recorded. The counts came with commit debeb9c.

Yosys's generic synthesis (`make synth`, no cell library) counts 9,943 cells for the logic of commit 72bbe19 and 11,916 for the commit that adds the track frequency window, the eight-pair pitch table and the reworked pitch state.
