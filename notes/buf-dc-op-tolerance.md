# buf_dc sample without an operating point

Seen: `signoff sim signoff/kalvo.toml buf_dc --corner tt --samples 30` gave 29 samples between
-0.57 and +0.48 mV and none at sample 30: op_ok = 0, with VREF at 1.209 V but VF at 0.35 V and
VREF_BUF at 0.48 V. The log shows gmin and source stepping failing and the transient operating
point taking over.

Cause: the deck set its own `.option reltol=1e-6 vntol=1e-9`, tighter than the configuration's
1e-5 (design review, S1). Newton's method did not meet that bound in that sample, and the
transient operating point ran out while VF was still charging through RF CF (about 70 us), so
the "operating point" was a moment of the charging, not a DC solution: with no DC path out of VF,
every DC solution has VF = VREF.

Attempts:
- the same deck with `.nodeset` of VF at 1.2 V: the same failure and the same unsettled state;
- without the deck's own option (the configuration's reltol 1e-5): sample 30 solves at once,
  buf_dc_mv -0.219 mV; samples 1, 8 and 16 give the same figure as at 1e-6 within 1e-8 mV.

Fix: the deck has no tolerance of its own; the configuration's 1e-5 bounds a 1.2 V node to about
12 uV against a row of +-1 mV.

Later: the same failure came back at other points with the buffer in, at the configuration's own
tolerance, and its deeper cause is ngspice's 10 us transient fallback, shorter than RF CF; the fix
there (a 1 ms fallback, signoff/solver.toml) is in design note "Operating points and AC with the
buffered output". With it, buf_dc solves on all 30 samples (-0.566 to +0.485 mV, whole run of
408f5b5).
