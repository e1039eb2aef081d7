# Logic size after synthesis

Yosys (`make synth`, generic gates) gives 9,969 cells for the whole logic with the sequencer, against about 1,500 planned. Most of it is arithmetic that runs once a cycle at most: the shared divider (20 bits by 16) for the normalisation slopes, the drift correction and the gain, the two pitch products, the correction product, and the filter's two products. The flow on sky130_fd_sc_hd has not been run on it, so its area, timing at 50 MHz and power are not known. A divider that takes one bit a cycle during the gap between pairs would remove most of the divider's cells.
