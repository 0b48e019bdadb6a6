# Drawing kalvo_amp: xschem's batch netlist exits 10 with no message

**Seen.** The first drawing of kalvo_amp netlisted with `make` failing: xschem exited 10 and
printed nothing, though it wrote a netlist. In that netlist the pair's sources and the tail's
drain were on `net1`, not on TAIL.

**Cause.** Every pair unit's bulk pin carried a TAIL label, but a label on a bulk pin names only
that pin: the wired tail bus (MT's drain and the eight sources) had no label or port on it, so
xschem named it `net1`. xschem's batch run returns a non-zero status when it has to invent a net
name, and says nothing in quiet mode.

**Fix.** A TAIL label on the tail bus itself (on MT's drain wire). The netlist of the drawing is
then the same text as the generated leaf's, apart from the sch_path line. When a drawn leaf
fails with status 10, look for `net[0-9]` in its netlist: an internal net that is wired but
unlabelled.
