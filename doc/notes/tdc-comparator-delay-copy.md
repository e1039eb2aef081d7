# Comparator delay followed by the launch

After the comparator tail was widened, the range at the slow corner was still 60 ps against 280 ps. The codes there ran about one step high from 70 ps on, while the typical and fast corners ran about half a step high.

The comparators sample the taps some time after their clock edge, and that delay rises faster than the line step at the slow corner (125 C, 1.71 V). The launch and the sampling clock had matched inverter paths, so nothing in the launch followed the extra comparator delay.

The line is now launched by a copy of a tap comparator, clocked through a quarter-scale copy of the clock spine, so its decision delay moves the launch by the same amount at every corner. The copy's input pair is twice a tap comparator's, because an exact copy moved the slow corner by half a step too much. Twelve line stages in the stop path balance the fixed part of the copy, the last one weaker to set the first code boundary. The range is now 650, 850 and 500 ps at the typical, slow and fast corners, and the codes sit half a step to one step above the error at every corner. The code at zero error is still one at every corner. The codes near zero are set by the detector's bend and the first tap, not by this skew: doubling the last skew stage moved no code boundary by a whole 10 ps sample at the typical corner.

Run not recorded. The runs came before commit 1362995, which added this note.
