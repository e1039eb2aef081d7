# Ring: phase of a band hop

A band hop that crosses a carry switches capacitors of nearly equal size in and out of the ring at the same edge, while the loop moves the fine code by the band pitch. The phase it costs is the summed time error: the time from the last rising zero crossing of s1 at or before the hop to the last one at or before 40 ns later, less their count of periods times the settled period after the hop (the mean over the following 20 ns). It must stay within one TDC step (27.6 ps at tt, 35.9 ps at ss, 20.7 ps at ff).

Three effects set it, and the ring now balances them.

- A capacitor that joins the node throws away the energy of its plate pair. An off plate swings with its node, and joining ap to an shorts that swing. The ring loses amplitude at once on every node and runs fast for about two periods.
- A capacitor that is released late is still on the node while the one that replaces it has joined, so the ring runs slow for that time.
- A fine jump lags, because the units that change draw their control charge from the varactor ladder and all its taps move together.

The plate switches therefore join at once and release late. Each gate line has its own inverter after the band input's first inverter: a wide pfet for the rising edge, and a long nfet with a res_high_po resistor for the falling edge. Every gate line is padded to about 85 fF with a MIM capacitor, so the delays follow the resistors. Bits 1 to 3 release about 1.9 ns late at ss, 1.1 ns at tt and 0.75 ns at ff. The nfet sets most of that spread, which has to be wider than the ring period's because the amplitude lost at a join takes longest to recover at ss. A carry-in bit, released while the bits below join, needs less, so bit 4 releases after about 0.55 of that delay and bit 5 after about half. Bit 0 releases after about 0.4 of it, because in a hop across bit 0 alone no capacitor joins against it and the delay only costs phase. The band input inverters are sized at a fanout near four, so the six bits switch together.

The fine drivers return the control charge through two MIM capacitors per unit (about 8 fF each), from fy to vf16 and from fy to vf0. A unit that turns on draws its charge from vf16 and one that turns off returns it to vf0, and the capacitors put the same charge back in the same edge. The ladder's taps then no longer move together, and a fine jump settles within about two periods.

## Committed ring

Summed time error from scratch hop decks with the vco bench's loads and supplies, schematic with wire estimates, after the lighter buffers. Each deck holds the first code for 30 ns, hops with the bench's 200 ps control edges, and moves the fine code by the band pitch in the same edge (84, 105 and 128 codes at ss, tt and ff for the bit-5 carry).

| hop | ss | tt | ff |
|---|---|---|---|
| bit-5 carry, 31 to 32 | +6.7 ps (a) | -0.1 ps (a) | +4.9 ps (a) |
| bit-5 carry, 32 to 31 | -22.7 ps | +3.8 ps (a) | +8.1 ps (b), +19.4 ps (a) |
| bit-4 carry, up (15 to 16 at ss, 47 to 48 at tt and ff) | +4.1 ps (b), -6.8 ps (a) | +7.3 ps (a) | +3.8 ps (a) |
| bit-4 carry, down | +15.1 ps (a) | +10.5 ps (a) | +12.9 ps (a) |
| bit 0, 32 to 33 | -16.8 ps (a) | -2.7 ps (a) | -1.0 ps (a) |
| bit 0, 33 to 32 | +19.8 ps (a) | +19.2 ps | +14.8 ps (a) |

Figures marked (a) were read with vk from a 7 kΩ divider and (b) with a 1.4 kΩ divider (note "Ring: band capacitors on shared bottom plates"), with the switch gates as committed. Their release paths are those of the committed ring, except that the hops down a carry and across bit 0 were read with bits 1 to 3 releasing about 20 % sooner, which those hops do not use. The cases read again with a stiffer divider moved by at most 11 ps, each toward zero or by 1 ps.

## Attempts

Figures are summed time errors from the scratch hop decks at the corner named. The first two rows ran with the former buffers, the others with the lighter ones.

| attempt | hop | figure | cause |
|---|---|---|---|
| shared plates with the former band drivers | 32 to 31 at fine 128, ss | -248 ps (-235 to -254 ps at four hop phases) | bit 5's input inverter was minimum size into three times its load, so its switches moved 300 to 700 ps after those of bits 0 to 4 and the ring ran with too few capacitors meanwhile |
| | 31 to 32 at fine 128, ss | -770 ps | |
| band inverters sized for equal delay | 31 to 32 and 32 to 31 at fine 128, ss | -415 and -360 ps | the energy lost at the join |
| release by a weak nfet alone, 4.5 µm long | 31 to 32 and 32 to 31 at fine 128, ss | +7.5 and +34.9 ps | balanced at ss, but its delay is 2.5 times shorter at ff, where 31 to 32 read -20.1 ps at fine 128 |
| release by resistor, gate lines padded to 85 fF | 31 to 32 with the fine pitch, ss and ff | +15.2 and +113.5 ps | the resistor's delay spreads only 1.5 times from ss to ff, and the fine jump lagged |
| fine jump alone, 84 codes in band 32, ss | up and down | +50.2 and -62.8 ps | the ladder taps move together by the control charge and recover through the bottom resistor in about 3 ns; with the return capacitors (10 fF a side) +15.5 and -10.7 ps |
| gate lines padded with dummy nfets on vk instead of MIM | 31 to 32 with the fine pitch, ss | +79.2 ps | the dummies' channel charge moved vk by up to 0.18 V at ff |

## Still open

With the return capacitors the fine binary bits no longer weigh evenly near the bottom of a band. In band 10 at ss over codes 0 to 16 (scratch fine staircase with the bench's settling), the steps that set bit 0 read 41 to 51 kHz and the carries into bit 2 read 371 to 383 kHz, against 149 to 236 kHz for every step without them. The sweep stays monotonic and under 500 kHz. Bits 0 and 1 use the inner taps and have no return capacitors, which is the likely cause, but it was not confirmed.
