# VREFB decoupling and the reference buffer's compensation

VREFB carries a decoupling capacitor of 25 pF to VSS, placed in the switch array (`XCDEC1` to `XCDEC3`) and drawn later with the core. It is three cmim plates of 75 um by 75 um, because the kit allows at most 5625 um2 of MIM in one device (rule MIM.g). The plates cost 16,900 um2 of MIM, or about 17,400 um2 as a row of three with the MIM spacing and the Metal5 enclosure. The reference buffer is compensated with this capacitor on its output, and every stability run includes it, since the stability bench takes the switch array as it is.

## What the capacitor does and does not do

At a code change the rising legs pull charge from VREFB. With 25 pF the dip is a few tens of mV instead of 0.37 V, so the reference buffer's output device answers it without slewing. The capacitor does not reduce the glitch area, though. You can see this in a copy of the glitch deck at tt with 22 pF and the first-cut buffer: the impulse went from 720.8 to 718.0 pV s, while the VREFB dip fell from 368 mV to 70 mV.

The VREFB lobes come from two sources:

- The kick. The dip on 22.5 pF was 70 mV, so today's legs pull about 1.6 pC from VREFB at 255 to 256, about three times the ladder's own 0.5 pC. Most of the rest is probably the pull-up switches' gate charge, because every bit leg still has the thermometer leg's switch. Each lobe of the kick is about Q times the buffer's output impedance at 10 to 30 MHz, roughly Q/gm of M6.
- The load step. By the ideal network, the ladder draws 159 uA from VREFB at code 255 and 120 uA at code 256. This 39 uA step meets the buffer's closed-loop output impedance, which is inductive below the crossover (L = Z/(2 pi f)). The lobe is then about 39 uA times L. In the first cut L was 23 uH (146 ohm at 1 MHz), which gives about 0.9 nV s at VREFB. This term was the larger one.

Both terms follow the output impedance and neither follows C, so the buffer was re-compensated for a low impedance from 1 MHz to some tens of MHz.

## Compensation

| Device | First cut | Now | Reason |
|---|---|---|---|
| M1, M2 | 96u/8u, ng 8 | 384u/2u, ng 32 | same 768 um2 for offset, weak inversion for 0.25 mS at 10 uA |
| CC | 65 um square, 6.3 pF | 60 um square, 5.4 pF | crossover 7 to 9 MHz instead of 2.2 to 2.8 MHz |
| RZ | 12 um, 1.6 kohm | 30 um, 3.9 kohm | Miller zero near the crossover, against the output pole gm6/C |
| M6 | 400u/0.5u, ng 20 | 800u/0.5u, ng 40 | near weak inversion, 2.7 mS at code 0 and 4.7 mS at 0.2 mA |
| M7 | 160u/2u, 80 uA | 320u/2u, 160 uA | gm of M6 at code 0, where the output pole is lowest |

The buffer's own current is now about 191 uA (tail 20 uA, cascode gate 5 uA, M7 166 uA), within its budget of 0.20 mA. The worst case for phase margin is code 0, where M6 carries only the current of M7. A smaller CC was tried and not kept. It lowered the fast corner's margin toward 50 degrees and cut the lobes by only about a tenth. The budget leaves no room for more current in M7. A capacitively coupled M7 (class AB) made the lobes larger in the AC and step decks (621 against 514 pV s), probably through the slow pole-zero pair of its bias network.

## Results

Every figure below comes from the schematic at tt unless a corner is named. The sign-off runs were `signoff sim signoff/runlad.toml BENCH --corner C`. VREFB swings and lobes were read from a copy of the same glitch or settling deck that also writes VREFB, run outside the project. The lobes are VREFB minus its level just before the edge, integrated over 1 us. Output impedances come from a small AC deck outside the project: the buffer and the bias alone, with 0.45 pF on VREFB, a resistive load for the ladder current, and a current injected at VREFB.

| Figure | First cut | Now |
|---|---|---|
| glitch.impulse_pvs (signoff sim) | 720.8 pV s | 396.2 pV s |
| VREFB at 255 to 256 | 0.832 to 1.270 V | 1.136 to 1.223 V |
| VREFB lobes at 255 to 256 | +1268 and -400 pV s | +512 and -272 pV s |
| VREFB at 256 to 255 | 1.126 to 1.299 V | 1.188 to 1.216 V |
| VREFB lobes at 256 to 255 | +295 and -1205 pV s | +84 and -348 pV s |
| Output impedance at no load, 1, 10 and 50 MHz | 272, 904 and 790 ohm | 60, 303 and 793 ohm |
| Output impedance at 0.12 mA (code 256) | 146, 452 and 466 ohm | 41, 201 and 512 ohm |
| Output impedance at 0.2 mA (codes 235 and 277) | 118, 357 and 376 ohm | 35, 169 and 424 ohm |
| Output impedance with the 25 pF at 0.12 mA | | 41, 249 and 146 ohm |
| DC output resistance at 100 Hz, 0 to 0.2 mA | 0.15 to 0.40 ohm | 0.05 to 0.10 ohm |
| VREFB after 64 to 511, last time outside 0.1 LSB | 0.176 us | 0.120 us |
| VREFB swing after 64 to 511 | 1.083 to 1.360 V | 1.189 to 1.240 V |

At 50 MHz the buffer alone is no better than before, because RZ isolates M6's gate from the output above about 40 MHz. There the capacitor's own 126 ohm sets the impedance of VREFB.

| Bench after the change | tt | slow | fast |
|---|---|---|---|
| stability.refbuf_pm_deg (at least 55) | 71.4 | 74.3 | 66.8 |
| refbuf crossover over the load codes | 7.7 to 8.4 MHz | 7.1 to 7.9 MHz | 8.7 to 9.4 MHz |
| stability.outbuf_pm_deg | 72.4 | 73.5 | 70.1 |
| settling.settle_us (at most 2) | 0.460 | 0.575 | 0.369 |
| VREFB after 64 to 511, last time outside 0.1 LSB (at most 1 us) | 0.120 us | 0.085 us | 0.094 us |
| VREFB swing after 64 to 511 | 1.189 to 1.240 V | 1.189 to 1.209 V | 1.176 to 1.276 V |
| startup.startup_us (at most 5) | 0.03 | 0.04 | 0.03 |
| linearity.dnl_lsb and inl_lsb, nominal | 0.0025 and 0.0142 | | |
| supply.idd_ma (at most 0.8), 0.449 before | 0.532 | | |

The refbuf margin is lowest at code 0 and at code 511, where the ladder current is smallest. Before the change the margin was 76.8 degrees at tt (signoff sim) and 73.1 at fast (the sign-off run under Results in the read-me), with 0.25 pF on VREFB.

## What is left

About 500 pV s of VREFB lobe remains at 255 to 256. Over the four glitch runs made for this change (the two in the table, and two copies of the glitch deck run outside the project: 22 pF with the first-cut buffer at 718.0 pV s, and an intermediate buffer at 581.5 pV s), the impulse at VOUT follows about 180 pV s plus 0.43 times the larger VREFB lobe. The 180 pV s are close to what the budget gives for the leg timing and the ladder's RC. The kick term scales with the charge that the legs pull, so scaling the bit legs' switches and balancing their gate charge should reduce it without any change to the buffer. The load-step term needs a lower inductive output impedance. You would need more current in M6 at code 0, or a different output stage (a flipped voltage follower, for example), to reach the few ohms up to 50 MHz of the stretch row. The glitch bench was run at tt only. Slow and fast glitch runs, and the reference buffer's offset over mismatch samples, were not run for this change.
