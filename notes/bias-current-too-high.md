# Beta multiplier at 22 uA instead of 2.5 uA

Seen: kalvo_bias alone at tt with RS = 3 Ru: 22.7 uA a branch, vbp 0.49 V, vbnc 2.58 V.

Cause: at K = 4 and 2.5-20 uA the NMOS pair is in moderate to strong inversion, where the
current goes as 1/RS^2, not as n VT ln K / RS; the weak-inversion estimate sized RS 4x too small.

Fix: RS = 13 Ru (about 54 k), 2.44 uA a branch at tt (read as the voltage on RS).
