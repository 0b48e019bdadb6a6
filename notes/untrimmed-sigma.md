# Untrimmed sigma 32 mV against a 10 mV budget

Seen: untrimmed bench, 30 fixed-seed samples at tt: sigma(VREF) 32.4 mV, 6 samples outside
1160-1240 mV.

Cause: the kit's mismatch for the 5 V devices is sigma(VT) = 12 mV um/sqrt(WL) (PMOS) and
8.2 mV um/sqrt(WL) (NMOS), per instance. The first cut had 80 um2 a side in the pair (1.9 mV of
offset), a folding mirror of 64 um2 whose gm was 1.6x the pair's (2.3 mV), and small loads. The
offset reaches VREF as (1 + G) Vos, about 8.7 Vos [F6].

Fix: pair 4 x W/L 40/4 a side (640 um2), folding mirror W/L 10/20 (gm 0.4x the pair's), loads
W/L 16/16. sigma(VREF) 9.0 mV, samples 1179-1213 mV (same bench, after the change).
