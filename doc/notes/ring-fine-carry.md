# Ring: fine carries stepping down in the 400 MHz band

In the slowest band holding 400 MHz, each thermometer carry (code 16m - 1 to 16m) lowered the frequency by 60 to 75 kHz, while the binary steps rose by about 50 kHz. The ring's common mode falls by about 0.2 V from the top band to the bottom band, because the band bank changes the load resistance at a fixed tail resistor. The varactor's capacitance-voltage curve moves down with it, so the fixed tap window sits on its upper, flattening part and the binary bits, which use the lower part of the window, are worth more than their share of a unit. The binary varactors were made 8 % smaller than the thermometer units. The carries at tt now step between -12 and 0 kHz in that band, and 340 kHz in the 800 MHz band. A full fix needs the tap window to follow the band's common mode, or a common mode held by the band bank.

Run not recorded. The runs came before commit 4def35e, which added this note.
