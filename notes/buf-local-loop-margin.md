# kalvo_buf's local loop: 24-33 deg at 20 pF, and its fixed current falling away at ss, -20 C

**Seen.** First cut of the output stage (native follower MN, shunt PMOS MSH 50/0.5, RX 300 kOhm from
the switched supply to X, MIP 2.6 uA into X): the local loop's phase margin was 24 deg at CL 20 pF
(tt, loop broken at X/XG), against 45. Later, with RX 150 kOhm and MIP kept, the local loop gain
fell to 7 dB at ss, -20 C, 2.7 V, the outer loop's margin at 1 nF to 34 deg and the load step rose to
5.2 mV.

**Cause.** The loop has two poles, gm(MN)/CL at the output and 1/(RX C_X) at X; at 20 pF the output
pole is high and X (MSH's gate, MN's drain, about 60 fF) must sit above the crossover, so RX sets
both gain and margin. MN's current was MIP's 2.6 uA plus VSG(MSH)/RX: at ss, -20 C, VSG grows and
the bias lines fall, so MN took nearly all of the sink's current and MSH idled near zero.

**Attempts.** (1) RX 150 kOhm: 60 deg at 20 pF, step 3.8 mV at tt, but the ss, -20 C collapse above.
(2) A replica diode for RX's far end, so that RX carries no DC current (MN at MIP's 5.2 uA): margin
fell to 36-45 deg and the step rose to 5.3 mV at ss_hot_2v7. (3) No MIP, MN's current VSG/RX alone
(RX 160 kOhm, 5.5-7.5 uA at every corner) and the sink five bias units (14 uA at tt): MSH idles at
4-15 uA over the corners.

**Fix.** Attempt 3, MSH 36/0.5: local margin 54-62 deg at 20 pF over the corners in the leaf, step
3.8-4.8 mV, settling 0.06-0.6 mV at 2 us (buf_loop and buf_load at five corners, /tmp/h1/corners).
