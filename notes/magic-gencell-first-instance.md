# Magic: the first generated unit went missing

Seen: a trial of the core's unit placement in batch (magic -dnull -noconsole) placed res_high_po
units with `magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 NAME ...` in a cell opened with
`load NAME -force`. The saved cell held every unit but the first; Magic printed "The box is in
cell ..., not in the edit cell" and "Couldn't find a cell use named R1_1".

Cause: in a fresh batch session the generator builds its cell with pushstack/popstack and then
places it with getcell in the edit cell; with no edit cell yet set, the first use lands nowhere.
Later calls reuse the same generated cell (its name is a hash of the parameters) and are placed.

Fix: layout/kalvo_core.tcl makes its top cell with `cellname create kalvo_core`, then `load kalvo_core` and
`edit`, before the first gencell call; all 101 units are then placed. Give every coordinate with
a `um` suffix (`box values 1.89um ...`): bare numbers are in lambda, not in microns.
