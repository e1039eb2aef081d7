# Ring: a bottom plate level that does not follow the supply, not kept

vk, the level that every band capacitor's bottom plate is kept at through its keeper, stays the res_high_po divider at 0.37 of vdda (0.7 kOhm at the tap, 0.8 pF, about 0.55 mA), which carries 30 to 42 MHz/V of the ring's 87 MHz/V supply pushing at tt at the 800 MHz code. A reference that does not follow the supply was built and run in the oscillator bench, and it was not kept. The hop error across a carry follows vk's level steeply, since the plate switch gates' join and release delays were set with vk at 0.37 of vdda, and the levels that the tt and ss hops need (about 0.68 V and 0.65 V) differ more than a threshold reference moves between those corners, so its final form missed one TDC step at tt (37.34 ps against 27.6 ps) and its first form 155.5 ps at ss. The ring's pushing through vk therefore stands in signoff/pending (vk_pushing). What would meet it is a level flat enough with temperature to sit near the divider's at tt, ss and ff, for example a current proportional to absolute temperature into a resistor, or the switch gate delays set again at a new level, each with the hops read again at every corner.

The last circuit tried is described below. It sets vk by one lvt pfet threshold and drives it by a complementary source follower into the 0.8 pF xcv. The threshold's bias current comes from vdda through a resistor and one diode, so vk moves 0.15 to 0.19 V per volt of vdda, against 0.38 for the divider. The follower's two devices conduct about 40 µA at rest, and either of them takes a large current when the plates push vk off its level, so vk keeps a low impedance for the bank (0.7 kOhm measured) and settles from a zero start within about 50 ns. The whole circuit draws 53 µA at tt. The ring's own supply pushing at the 800 MHz code falls from 86.7 to 53.4 MHz/V at tt. Two rows of the oscillator bench miss on it: the worst hop at tt (37.34 ps against one TDC step of 27.6 ps) and the fine code's first step at ss (-6.0 kHz), both described below with their cause.

```
 vdda ──┬────────────┬──────────────────┬──────────────┬───────────────┐
      mvb1 (diode)  mvb2               mvn2 (drain)   mvs1            mvu (drain)
        │ vkb ───────┘ gate             │              │ vks ──────────┘ gate
       rvk           │ vkg ── gate ─────┘              │
        │           mvn1 (diode)        │ vk ──┬───────┴ mvs2 gate ── keepers of all three stages
 vss ───┘            │ vkr             mvp2   xcv
                    mvp1 (diode,        │      │
                     body on vkr)      vss    vss
                     │
                    vss
```

mvu's source is vkg and mvs2 pulls vks to vss. mvp1 and mvp2 have gate and drain on vss and their wells on their sources. Wire estimates: 30 fF on vk, 5 fF on vkg.

| device | size | reason |
|---|---|---|
| mvb1, mvb2 | pfet_01v8_lvt 4/2 | bias diode and its copy into the level stack, long for the copy's output resistance, since vdda moves its drain |
| rvk | res_xhigh_po 0.35/22 | about 6 µA from vdda less one threshold (about 1 V), so the bias moves about 1 % per 10 mV |
| mvn1 | nfet_01v8 10/0.5 | level shift from vkr to vkg at the density of mvn2, at half length to keep vkg light for the start |
| mvp1 | pfet_01v8_lvt 1/0.5 | the reference, 0.71 V at tt and 0.65 V at ss, dense so that it falls less with heat. Its well is on its source, since a well on vdda would add the body effect's share of vdda |
| mvn2 | nfet_01v8 80/0.5 | eight times mvn1, sources vk's current |
| mvp2 | pfet_01v8_lvt 8/0.5 | eight times mvp1, sinks the plate charge that a zero start pushes into vk |
| mvs1, mvs2 | pfet_01v8 0.42/1, nfet_01v8 4/0.5 | start sense on vk, 0.6 µA in operation |
| mvu | nfet_01v8 2/0.15 | lifts vkg from a zero start, and as a follower it stops near 1.1 V, under vkg's operating point |

## Cause

The divider (0.7 kOhm at the tap, 0.37 of vdda) carried 38 % of every supply move onto the plates. vk sets the overdrive of the plate switches, whose gates sit at vdda, and so how fully a set capacitor loads its node. At tt at the 800 MHz code (band 19, fine 133) the ring moved 80 MHz/V with vk alone, so vk carried 30 MHz/V of the ring's 87 MHz/V supply pushing.

## Level

The plate switch gates' join and release delays were set with vk at 0.37 of vdda, and the hop error across a carry follows vk's level steeply at ss. On one ss hop deck (the codes of one band table, the vco bench's hops across the carries of bits 4 and 5 and a bit-0 step) the worst hop read 31.4 ps with the divider (vk 0.646 V), 29.4 ps with vk at 0.651 V, 53.9 ps at 0.623 V and 155.4 ps at 0.562 V. vk therefore sits at the divider's level at ss, and at tt and ff it is 0.025 and 0.015 V above it. A threshold falls with heat and rises with slow models, so a vk held up at ss and 125 °C is high at ss and -40 °C, where the plate switches are weakest (below).

| models, supply, temperature | vk | divider | vk against vdda | current |
|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 0.706 V | 0.681 V | 0.206 V/V | 52.8 µA |
| ss, 1.71 V, 125 °C | 0.651 V | 0.646 V | 0.223 V/V | 48.1 µA |
| ff, 1.89 V, -40 °C | 0.731 V | 0.716 V | 0.181 V/V | 63.6 µA |
| ss, 1.71 V, -40 °C | 0.794 V | 0.648 V | 0.331 V/V | 26.1 µA |
| ff, 1.71 V, 125 °C | 0.558 V | | 0.221 V/V | 70.0 µA |

These are operating points of vk's circuit alone on the headers that signoff writes (compatibility mode hsa), and the divider's levels come from the ring decks below. At tt the bias takes 6.1 µA, the level stack 5.7 µA, the follower 40.4 µA and the start sense 0.6 µA. The cold ss crossing leaves the bias copy mvb2 little drain voltage under vkg (1.58 V), which raises the supply term there.

## Figures

Scratch decks in the vco bench's form (ring, var_bias, buffer_bias, six phase_buffer loads, div_buffer and its dummies, the corner's header from signoff), schematic with wire estimates, one static code each. The ring's supply is stepped by 50 mV and read 10 to 20 ns after the step, then a current is drawn from vk (71 µA on the divider, 40 µA on the new circuit) and the ring read 10 to 20 ns after that. The share through vk is the ring's frequency against vk times vk's own move with vdda.

| corner, code | vk | ring | ring against vdda | vk against vdda | ring against vk | share through vk |
|---|---|---|---|---|---|---|
| tt, band 19 fine 133, divider | 0.681 V | 799.2 MHz | 87.1 MHz/V | 0.379 V/V | 80.2 MHz/V | 30.4 MHz/V |
| tt, band 19 fine 133 | 0.706 V | 802.1 MHz | 57.8 MHz/V | 0.185 V/V | 111.6 MHz/V | 20.7 MHz/V |
| ss, band 11 fine 141, divider | 0.646 V | 798.5 MHz | 43.5 MHz/V | 0.380 V/V | 152.4 MHz/V | 57.9 MHz/V |
| ss, band 11 fine 141 | 0.651 V | 799.5 MHz | 11.1 MHz/V | 0.200 V/V | 174.2 MHz/V | 34.8 MHz/V |
| ff, band 29 fine 121, divider | 0.716 V | 799.6 MHz | 93.9 MHz/V | 0.379 V/V | 35.9 MHz/V | 13.6 MHz/V |
| ff, band 29 fine 121 | 0.731 V | 800.2 MHz | 83.7 MHz/V | 0.165 V/V | 44.1 MHz/V | 7.3 MHz/V |
| ss at -40 °C, band 11 fine 141, divider | 0.648 V | 873.5 MHz | 5.3 MHz/V | 0.378 V/V | 285 MHz/V | 108 MHz/V |
| ss at -40 °C, band 11 fine 141 | 0.794 V | 1036.1 MHz | -780 MHz/V | 0.294 V/V | 1533 MHz/V | 451 MHz/V |
| ff at 125 °C and 1.71 V, band 29 fine 121 | 0.558 V | 721.5 MHz | 84.2 MHz/V | 0.194 V/V | 46.3 MHz/V | 9.0 MHz/V |

At tt the share through vk falls by a third, short of half, because the ring's frequency bends upwards with vk and vk sits 0.025 V higher than the divider. At ss it falls from 57.9 to 34.8 MHz/V and at ff from 13.6 to 7.3 MHz/V. The ring's whole supply pushing falls further, from 87.1 to 57.8 MHz/V at tt, 43.5 to 11.1 MHz/V at ss and 93.9 to 83.7 MHz/V at ff: the switch gates at vdda gain overdrive with the supply, which slows the ring, and vk no longer takes that back. The ring's supply current at the 800 MHz code falls from 4.657 to 4.156 mA.

From a uic start with every node at zero, at the 800 MHz code, vk is within 1 % of its level at 33, 45 and 24 ns at tt, ss and ff, and within 1 mV at 51, 52 and 39 ns. The ring is within 0.01 % of its frequency from 62 ns on at all three. Across a hop from band 31 to band 32 and back at fine 128 at tt, vk moves -3.7 to +7.5 mV and then +9.8 mV, and is back within 0.5 mV in 5 ns, against -2.6 to +6.5 mV and +8.3 mV on the divider.

## Slow and cold

At ss and -40 °C the switches have little overdrive left, and a vk above the divider's leaves the set capacitors loading their nodes less. vk is 0.794 V there against the divider's 0.648 V. Band 11 at fine 141 runs at 1036 MHz against 873 MHz on the divider, band 63 at fine 0 at 311.7 MHz against 247.1 MHz, and the ring moves 1533 MHz/V with vk (285 MHz/V on the divider, which is steep already). 400 MHz is still reached, but the band tables at this crossing were not read. A level that falls with cold, such as a current proportional to absolute temperature into a resistor, would suit the switches better, and the switch gate delays would then be set again at it.

## Oscillator bench

`signoff sim signoff/euclase.toml vco` at tt and ss on the last circuit tried, schematic with wire estimates, with that circuit in analog/ring.sp and the oscillator bench as committed in 6da4f08 (2026-12-25). The divider's figures are those of the README's sign-off run of commit df263dc.

| row | tt | ss | divider, tt and ss | limit |
|---|---|---|---|---|
| fmin, fmax | 297.7, 1292 MHz | 233.2, 1063 MHz | 297.1, 1292 MHz and 233.0, 1063 MHz | below 400, above 800 MHz, 1000 MHz at ss |
| band steps, 400 to 800 MHz | 72.9 to 148.5 codes | 57.3 to 177.7 codes | 74.6 to 148.5 and 58.6 to 177.2 codes | 40 to 191 codes |
| least overlap | 44.06 % (band 49) | 33.89 % (band 39) | 43.69 % and 34.13 % | 25 % |
| worst hop | 37.34 ps (band 31 to 32) | 29.57 ps (band 32 to 31) | 20.2 ps and 35.99 ps | 27.6 ps at tt, 35.9 ps at ss |
| plates, least and greatest | 0.184, 1.151 V | 0.304, 0.985 V | 0.131, 1.168 V and 0.255, 1.029 V | within 0.2 V of the rails |
| largest fine step | 308.4 kHz | 379.6 kHz | 301.4 kHz and 382.5 kHz | 500 kHz |
| fine code monotonic | yes | no (band 10, code 0 to 1, -6.0 kHz) | yes and yes | yes |
| ring power at the 800 MHz code | 7.546 mW | 5.843 mW | 8.45 mW and 6.51 mW | |
| ring pushing with its own supply | 53.43 MHz/V | | 86.7 MHz/V | |
| vk, its move for 50 µA, ring against vk | 0.706 V, 58.56 mV, 151.6 MHz/V | | | |
| vk against vdda, share through vk | 0.1475 V/V, 22.37 MHz/V (41.9 %) | | | |
| CPU time | 1785 s | 1301 s | | |

The bench reads vk's slope upwards with 50 µA into vk, where the ring bends more steeply (151.6 MHz/V) than in the scratch decks' downward step (111.6 MHz/V). At tt the worst hop misses one TDC step. vk sits 0.025 V above the divider there, and the hop across bit 5's carry runs ahead of its settled phase (-37.34 and -34.86 ps each way, against 20.07 ps worst on the same bench with vk at 0.643 V). The tt and ss hops pull vk's level opposite ways: at ss it must stay near the divider's 0.646 V and at tt near its 0.681 V, a gap of 0.035 V, while the threshold gives 0.055 V. Meeting both needs a flatter level or switch gate delays set again at the new level.

At ss the fine staircase of band 10 steps -6.0 kHz from code 0 to code 1, its first step, which is read 20 ns after the run starts from its operating point. The ring's start moves vk (in the ss push deck, 0.6545 V at 5 to 10 ns, 0.6503 V from 35 ns) and the frequency with it, -200 kHz in the 10 ns from 20 ns. The divider moves too (0.6490 to 0.6464 V, -148 kHz in the same 10 ns) and passed. The other single-code steps are 24 to 380 kHz. The first code needs a longer wait after the start, or a vk that moves less as the ring starts.

## Attempts

| attempt | seen | cause | change |
|---|---|---|---|
| resistor from vdda straight into the level stack (nfet diode over the lvt pfet diode) | 0.14 V/V at tt, vk alone | the resistor sees only the 0.43 V left above the two diodes | the bias current made in a branch of its own with one diode and copied into the stack |
| self-biased loop, the lvt threshold across an xhigh_po resistor and copied back through a pfet mirror, with a 2 MΩ leak as its start | 0.03 V/V at tt but 0.26 V/V at ss and -40 °C, vk alone. From a uic start vk stayed near 2 mV for 20 ns alone, and in the ring the plates pushed it to 0.51 V, from where it sank (0.47 V at 110 ns) | the loop rests with no current, which the leak leaves only over microseconds, and its stack leaves no room at cold ss | not kept |
| resistor-fed bias copied into the stack, no start device | from a uic start vk alone was 0.10 V at 60 ns and 0.51 V at 99 ns | the 5 µA copy charges about 1.5 pF of follower gates on vkg | start sense and follower mvu |
| as above with the start device, nfets of length 1 | in the ring from a uic start vk was 20 mV low at 62 ns (ring 2 MHz low) and within 1 mV only at 98 ns | the start follower stops near 1.1 V and the copy still has to lift vkg by 0.25 V | nfets at half length and half width, a quarter of the gate load |
| mvp1 5/1 and mvp2 40/1 (vk 0.643 V at tt, 0.562 V at ss), rvk 0.35/27 | share through vk 7.0 MHz/V at tt, but the vco bench at ss read a worst hop of 155.53 ps (bands 31 to 32), its other rows met. At ss and -40 °C vk was 0.776 V and band 11 at fine 141 ran at 1007 MHz against 873 MHz on the divider | the switch gate delays were set at the divider's level, and the threshold falls with heat | a denser reference, 1/0.5 |
| mvp1 1/0.5, rvk 0.35/27 (vk 0.681 V at tt, 0.623 V at ss) | share 13.7 MHz/V at tt, worst ss hop 53.9 ps on the hop deck above | vk still 23 mV under the divider at ss | rvk 0.35/22 |
