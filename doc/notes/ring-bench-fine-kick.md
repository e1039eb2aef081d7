# Oscillator bench: readings taken during the varactor rails' recovery

The band sweep measured each band at fine code 0 and then at 255, 1.5 ns after the change. A full-scale change switches every varactor control line at once, and the charge it moves pulls the var_bias taps away from their levels. They recover through the ladder with a time constant near 2.7 ns and a tail that lasts some 10 ns, so the ring was still drifting through both windows. Period-by-period frequencies at tt showed band 22 still rising by 0.6 MHz a period at the end of its fine-255 window, and the band table read the top of every band 1 to 12 MHz low. A band change that flips four or more bits kicks the rails the same way through the varactors, since it moves the ring's common mode, while a sweep of one-bit band changes at a fixed fine code settled within four periods.

The band sweep now runs every band at fine 0 from band 0 to 63, then every band at fine 255 from band 63 back to 0. The fine code changes once, and that change and each band change of four bits or more wait 20 ns, the others 5 ns. Windows are four periods of the typical band, at least 4 ns.

The fine sweep read each code over seven periods starting 1.5 ns after the change, so a carry, which swaps 31 LSBs of varactors, was read partly during the kick. Each code now waits 8 ns, three time constants, and is read over whole pairs of periods ending at the window's end (measure::frequency_even), since the ring's period alternates by about 0.04 ps from one period to the next at tt. With settled readings the largest step at ss fell from 770 kHz to 490 kHz, and every carry in the 400 MHz band at tt reads 5 to 16 kHz down where the averaged readings had most of them up.

In the loop the fine code moves a few codes a reference cycle, so the rails settle well inside the 20 ns cycle.

Run not recorded. The runs came before commit da0cdcb, which added this note.
