# buf_alone: bias at tt's current missed the load step at ff_hot

Seen: benches/buf_alone.sp (kalvo_buf alone, ideal VREF, its bias from kit diodes fed by ideal
2.5 uA) on the extracted buffer: load_step_mv 4.23 at tt, 3.41 at ss_cold and 5.75 at ff_hot
against 5 mV (`signoff sim signoff/kalvo_buf.toml buf_alone --corner ff_hot`, commit 1d7c02c); on
the schematic 5.40 mV at ff_hot, where the whole IP's buf_load gives 3.96 mV.

Cause: kalvo_bias's beta multiplier follows the resistor corner: alone it carries 2.47 to 2.54 uA
at tt, 1.69 to 1.70 uA at ss_cold and 3.87 to 3.99 uA at ff_hot (MP1, MP4, MN1; ngspice op of its
schematic on commit 183cf61). 2.5 uA everywhere starves the buffer at ff_hot, where its output
stage must be faster, and so the bench judged a buffer that the IP never has.

Fix: the diodes' current is a parameter, ibias, set in each corner of signoff/kalvo_buf.toml to
what kalvo_bias gives there (2.5, 1.7 and 3.9 uA): load_step_mv 4.23, 4.37 and 4.34 mV at tt,
ss_cold and ff_hot on the extracted buffer (commit 23f320e, `signoff run signoff/kalvo_buf.toml`).
