* ============================================================================
* duras_channel.spice    Lossy bench channel, eight RC sections a side
* ============================================================================

* The sampler taps the second node. The six sections behind it take charge
* during each bit and give it back over the following bits, which spreads
* the tail over five bits or more like a lossy line. Main cursor about 0.72
* at 500 Mb/s, post-cursors about 0.10, 0.065, 0.042, 0.027 and 0.017.
* speed scales every capacitor, so speed=2 keeps the response in bits at
* 1 Gb/s. The 50 ohm source resistance of each side is part of the ladder.

.subckt duras_channel_side in out speed=1
Rsource in  n0  50
R1      n0  n1  12.8
C1      n1  0   {2.374p/speed}
R2      n1  out 1733
C2      out 0   {0.119p/speed}
R3      out n3  2611
C3      n3  0   {0.072p/speed}
R4      n3  n4  69
C4      n4  0   {0.090p/speed}
R5      n4  n5  75.7
C5      n5  0   {0.208p/speed}
R6      n5  n6  34.8
C6      n6  0   {0.247p/speed}
R7      n6  n7  74.4
C7      n7  0   {0.174p/speed}
R8      n7  n8  64.8
C8      n8  0   {0.183p/speed}
.ends duras_channel_side

.subckt duras_channel inp inn outp outn speed=1
Xp inp outp duras_channel_side speed={speed}
Xn inn outn duras_channel_side speed={speed}
.ends duras_channel
