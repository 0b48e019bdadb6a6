# Loop gain 29.7 dB at ff, 2.7 V, 85 C: PMOS loads and cascodes in triode

Seen: the two corners the lock gained (design review, L1), first landing's amplifier: T0 29.7 dB
and PSNA at DC -47.9 dB at ff_hot_2v7; T0 46.0 dB, h0 -3.6 dB at ss_hot_2v7.

Cause: the PMOS bias unit was W/L 2/4, an overdrive of about 0.5 V at 2.5 uA, and the loads 16/16
(0.6 V); vbpc came from a 0.42/4 diode whose VSG grew to 2.3 V when hot, so at 2.7 V the loads and
cascodes had 0.52-0.58 V of VSD against 0.53-0.6 V of VDSAT.

Fix: the PMOS unit is 8/4 (overdrive about 0.25 V); loads 28/14 (the unit's ratio) at 2.5 uA,
cascodes 40/4 (about 0.1 V), and the vbpc diode 1/4, one eighth of the unit, so that vbpc tracks
the loads' overdrive (about 2.8 overdrives below VDDA less one VT). The tail is 8 units (20 uA),
the folding sinks carry 12.5 uA. T0 75.2 dB worst (ff_hot), h0 -23.7 dB worst (ss_cold),
`signoff sim signoff/kalvo.toml loop` at the five corners, 2026-12-25.
