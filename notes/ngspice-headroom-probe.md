# The loop bench's headroom probe: ngspice's show cuts names, shell output is read as figures

Seen: while adding headroom_mv to the loop bench (design review, R2), three plain ways to read
every device's op from the deck failed. `show m : vds vdsat id` cuts each instance name to 21
characters (m.x4.xls8.xmpu_6.msky), so the devices of an extracted leaf can't be told apart. A
`shell` command's output lands in run.log, and signoff read `ROOT=/work/...` there as a figure
(root=none). `shell A && B` failed with `sh: Syntax error: "&" unexpected`, and `>` in a shell
command made an empty file while the output still went to run.log. `source` of a missing file is
fatal ("Simulation interrupted due to error!"), and voids every figure of the run.

Cause: ngspice's show prints names in fixed 21-character columns; the control language takes `&`,
`<` and `>` for its own before the shell sees the line (as in the note "`<` in an ngspice control
block is a redirection"); signoff reads every `word = value` and `word=value` in run.log.

Fix: benches/headroom.py finds the devices in run.sp and cells.spice itself and writes an
`*ng_script` of `print @m.<path>.m<model>[vds] [vdsat] [id] >> headroom_op.txt` lines, which the
deck sources (the script writes the file, with no probes, even when its selection fails); a
second call reads the printed values and prints `headroom_mv = ...` with lines that hold no `=`.
The shell commands carry no `&`, `<` or `>`: file names are arguments. The op values after the
AC analysis are the operating point's: X66's vds at tt, 0.322 V, is VDDA less op1's v(p2).

Figures (`signoff sim signoff/kalvo.toml loop -j 2 --samples 0 --out build/headroom/loop` and
`signoff sim benches/crossings.toml loop --corner ss_hot_2v7_rc_low --samples 0 --out
build/headroom/cross`, commit 6adfabe): headroom_mv 97.1 mV at tt, 71.6 at ss_cold (both kalvo_amp
X66, a PMOS load on p2), 81.8 at ff_hot and 66.5 at ff_hot_2v7 (kalvo_buf's VCN cascodes MNCB and
MNCA), 97.8 at ss_hot_2v7 (X66); at the crossing ss, 2.7 V, 85 C, res and cap low -61.4 mV at
kalvo_bias MP3 (VSD 0.278 V against 0.339 V), the case of design review R2, with kalvo_buf MNCA at
-30.9 mV.
