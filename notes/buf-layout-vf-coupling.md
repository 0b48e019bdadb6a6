# Buffer layout: wires beside the pair's VF gates kicked VF on the wake (wake 37 us against 10)

Seen: the first DRC- and LVS-clean drawing of kalvo_buf (commit ff67f20), extracted into the
whole IP, missed buf_wake and buf_toggle_wake at tt: wake_us 37.1 (schematic 3.5) and
toggle_wake_us 39.0, with VF kicked by 5.6 mV (schematic 0.64 mV)
(`signoff sim signoff/kalvo.toml buf_toggle buf_load buf_wake buf_dc --corner tt`). The other
rows held (buf_toggle_vref 0.20 mV, buf_load_step 4.21 mV, buf_dc 0.0023 mV).

Cause: VF is the filter's node, 1.2 MOhm behind RF with CF's 20 pF, so every femtofarad of wire
between VF and a net that moves on EN_BUF's edges is charge that leaves VF and returns through
RF CF (24 us). The extraction gave VF 67 fF to VREF_BUF, 74 fF to DA, 56 fF to TAILN and 37 fF
to DB. The pair's gate lines (VF above and below the pair, VREF_BUF between the rows, metal2
1.8 and 3 um wide) lay over the other input's spare gate contacts (each unit had contacts at
both ends), and the source and drain tracks (metal2 1.2 um) crossed every VF finger. VREF_BUF
swings 1.2 V as the buffer wakes: a netlist with VF-VREF_BUF removed and the rest kept woke in
2.4 us at ff_hot_2v7 against 10.7 us with it (hand runs of the signoff deck on commit 9fc62b2's
extraction); removing VF-DA gave 8.0 us, and removing VF-TAILN 11.4 us (its kick has the
other sign).

Attempts:
1. Gate lines off the cells, each unit's strap joined by a strip over its own contacts only and
   a stub at its end; tracks 0.6 um: VF-VREF_BUF 10 fF, VF-DA 63 fF; wake 16.5 us at tt (commit 0cbadd5).
2. The pair's contacts and column metal over 40 % of each finger (diffcov, viasrc and viadrn
   40 in the kit's generator; a lone unit's gate-to-column coupling falls from 0.69 to 0.28 fF a
   column), tracks 0.5 um at +-1 um: VF-DA 36 fF, VF-TAILN 24 fF; wake 9.4 us at tt, but 12.3 us
   at ff_hot_2v7 (commit 0f028b6).
3. DB's tracks over the B units only, to metal3 lines in the gaps between units and a metal4
   join under the pair: VF-DB 6 fF, but VF-TAILN rose to 32 fF (DB's
   track had screened it); wake 8.2 us at tt, 10.7 us at ff_hot_2v7 (commit 9fc62b2).

4. Each unit with gate contacts on its own line's side only (the generator's topc and botc: A
   units towards VF, B units towards VREF_BUF), the pair's rows 2 um apart: VF-VREF_BUF 8.6 fF;
   buf_wake 3.41 us at tt and 6.88 us at ff_hot_2v7 (schematic 3.47 and 2.37 us), but
   buf_toggle_wake 10.43 us at ff_hot_2v7 (schematic 2.32 us), commit 23f320e.

Fix: attempt 4 with 4 um between the pair's rows and round them, so that each gate line is 2 um
from the other input's gate ends: VF-VREF_BUF 6.0 fF, VF-DA 36 fF, VF-TAILN 32 fF, VF-DB 5 fF.
At ff_hot_2v7 buf_wake 2.34 us and buf_toggle_wake 8.10 us, commit b96e9a1
(`signoff sim signoff/kalvo.toml buf_toggle buf_wake --corner ff_hot_2v7 -j 2`). What is left is
mostly the units' own gate-to-column coupling, which the schematic's device models do not carry.
