# `<` in an ngspice control block is a redirection

Seen: `let ok = (abs(vr - 1.2) < 0.1)` in a .control block printed "0.1): No such file or
directory" and left `ok` undefined, so the bench printed no figure.

Cause: the control language takes `<` and `>` as input/output redirection.

Fix: the decks use `lt`, `gt` and `and`.
