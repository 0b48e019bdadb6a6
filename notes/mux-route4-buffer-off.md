# kalvo_mux: route 4 with the buffer off pulled the pin to 0 V

**Seen.** Design review Y6: with EN_BUF low, VREF_BUF is held at VSS by the buffer's hold-down,
and route 4 closed onto it pulled the pin's 10 pF to 0 V, so a VBE route sent after it started the
pin below node A, the case of F10 in which VREF takes tens of microseconds to recover. The
testmode bench's pass 5 (EN_BUF falls, then route 4, then VBE1) shows it on the mux before this
fix: route4_off_pin_mv, the pin's move under route 4 beyond its own decay into 10 MOhm || 10 pF,
read 210.1 mV at tt (the pin went from its 214 mV residue to 0 V; `signoff sim
signoff/kalvo.toml testmode --corner tt` on a copy with the earlier kalvo_mux).

**Cause.** The fourth transmission gate took S3 and S3B straight from its level shifter, so it
closed whatever the buffer's state.

**Attempts.** The row as first worded, the pin's voltage under route 4 at most 50 mV, cannot tell
an undriven pin that has decayed to 0 V from one held at VSS; the figure is the pin's move beyond
its own RC decay from its value as the route closes, which a driven pin fails by its whole residue.

**Fix.** Route 4's gates are S3 AND EN in the 3.3 V domain inside kalvo_mux (a NAND of W 1/2 L 0.5
devices gives G3P, an inverter G3N); with the logic unpowered S3 = 0 and EN = 0, so the route is
open as before [F9]. S3B is left unconnected in kalvo_ana. route4_off_pin_mv reads 0.17 mV at tt,
and the VBE1 read after it 1.38 mV (route_err_mv's limit 2 mV).
