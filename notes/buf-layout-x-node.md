# Buffer layout: the local loop's node X carried 24 fF of wire, buf_load_step 5.24 mV

Seen: with the buffer drawn (commit b96e9a1) the whole IP's buf_load_step read 5.24 mV at
ss_hot_2v7 against 5 mV (schematic 4.76 mV), and 4.23 against 3.84 mV at tt
(`signoff sim signoff/kalvo.toml buf_load --corner ss_hot_2v7`).

Cause: X (MN's drains, RX's end) and XG (MSH's gate), the node of the output stage's local loop,
carried 17 and 6.5 fF of extracted wire: MN's drain track ran left to a line of the field, and
RX, 160 um long, sat with its X end 22 um below MN and joined it by 44 um of metal4. Hand runs of
the signoff deck with each net's wire capacitance removed (ss_hot_2v7): without X's and XG's
5.24 -> 4.75 mV; without VDDS's 5.21 mV; without OUT's and CCT's 5.24 mV.

Attempts: (1) RX moved so that its X end is level with MN's drain track, which runs straight
onto it (no line of the field), and XG a short stub at MSH's gate with its pin: X 8.9 fF, XG
5.0 fF, 5.04 mV. Most of what was left was the devices' own columns beside the gates (X-GATE
3.8 fF, X-VREF_BUF 3.0 fF).

Fix: (1) and MN's and MSH's contacts and column metal over 40 % of each finger (as the input
pair's, notes: buf-layout-vf-coupling): buf_load_step 4.94 mV at ss_hot_2v7 and 3.98 mV at tt,
commit 018508c (`signoff sim signoff/kalvo.toml buf_load --corner ss_hot_2v7,tt -j 2`). The
margin at ss_hot_2v7 is 0.06 mV.
