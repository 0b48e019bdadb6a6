# Loop gain 41 dB: folding sinks and loads in triode

Seen: loop at tt, first cut: T0 = 41 dB, unity gain 175 kHz.

Cause: the folding sinks (W/L 4/8 at 10 uA) needed 0.54 V of VDS and had 0.34 V; the PMOS loads
had 0.42 V against 0.44 V. Both were in triode, so the output resistance collapsed. And the 5 V
PMOS pair gave only 40 uA/V a side at W/L 5 (strong inversion).

Fix: vbpc lowered (diode 0.42/8) and vbnc raised (diode 0.42/12) so that sinks and loads keep
their saturation margin; the pair widened to W/L 40 a side (weak inversion, 75 uA/V); CC 1.4 pF.
T0 = 74 dB, unity gain 0.69 MHz, phase margin 68 deg (62 deg with the pin load), tt.
