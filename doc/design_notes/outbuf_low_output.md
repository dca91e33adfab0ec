# Output buffer at the bottom of its range

## Loop gain at 0.15 V

The first cut of `outbuf` loaded its PMOS input pair with a plain NMOS mirror (W/L 40/8 um). At the fast corner with 0.15 V out, its loop gain was 69.7 dB with a 10 uA bias and 63.8 dB with 18 uA, against the 70 dB that the buffer needs at every input. The cause was the output device M6. With only 0.15 V across it at 125 C, it sits at the edge of saturation, so the second stage gives no more than about 25 dB there. At that corner the first stage was held to about 47 dB, because its output node sits at the low gate voltage of M6 and leaves the mirror output device with little drain voltage.

The fix is a low-voltage cascode on the mirror (M3C and M4C), biased by the small diode M9 from a 5 uA branch (M8). The first stage now gives 57 to 66 dB, and the loop gain at 0.15 V is at least 81.9 dB at every corner, including an 18 uA bias at the fast corner. M9 is sized so that the cascode and the mirror device below it share the room under the M6 gate. At the slow corner the mirror devices keep only 1 to 10 mV above their saturation voltage, and at the fast corner with 18 uA the cascode drops 1 mV below its own. The gain figures above include these cases.

## Saturation margin of M6

The drain of M6 must stay above its saturation voltage at 0.15 V out at the fast corner. Note that the PSP model gives a saturation voltage (`vdss`) of about 4 kT/q in weak inversion, which is no less than about 0.137 V at 125 C, whatever the device size. At 0.15 V out, no NMOS common-source output can therefore keep 50 mV above it. M6 (600/1 um) keeps 3 mV at a 10 uA bias and misses by 6 mV at 18 uA. Its gate overdrive is negative (-23 mV), so the margin to Vgs - Vth is 173 mV. You should use the loop gain at 0.15 V, not the `vdss` margin, to judge this end of the range.
