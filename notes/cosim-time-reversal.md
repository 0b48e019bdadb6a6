# d_cosim time reversal in the supply ramp

Seen: the ramp bench at ss, 3.6 V, 85 C (benches/grid.toml, corner ss_3v6_hot; design review,
S2) stopped about 5 us into the supply ramp with "Error: time reversal (5.002573e-06 ->
5.001750177e-06) in Icarus Shim VPI!", so supply_current and injector_off gave no figure there.
The run is `signoff sim benches/grid.toml ramp --corner ss_3v6_hot --samples 0` on commit
9308fb6, the last commit before the buffered output, with d_cosim's output delay at 1 ns.

Cause: the run log says, just before the error, "XSPICE time is behind vtime: XSPICE
5.00175e-06, Cosim 5.00257e-06": Icarus had run to 5.00257 us, the end of a step ngspice had
offered, and ngspice then went back to a point 0.82 ns earlier. d_cosim may move its outputs
only within its 1 ns delay of the time Icarus reached, so an output found inside a step asks
ngspice to cut that step back; a step that ngspice then rejects or shortens again lands behind
Icarus' time, and the shim can not run Icarus backwards. This happened where the level shifters'
outputs and the RTL's reset move during the supply ramp. Whether it happens depends on where the
solver's steps fall: the same bench at the same corner runs to its end with the buffered output
in (commit 0139b43 with the delay set back to 1 ns, in a copy outside the repository).

Attempts:
- the run as it stood (9308fb6, delay 1 ns): stops at 5.0026 us, as above;
- 0139b43 with the delay at 1 ns: runs, so the fault hides behind any change of the netlist and
  can not be shown gone by one corner's run;
- d_cosim's output delay at 100 ns, longer than the largest step of any bench that carries the
  controller (tran's TMAX, 50 ns at most): an output found in a step then falls after that step's
  end, so d_cosim never cuts a step back to it. Commit 9308fb6 with only this change runs the
  ramp at ss_3v6_hot to its end.

Fix: delay=100n on the d_cosim model in spice/kalvo_tmctl.spice, its header giving the rule
that a bench with the controller keeps its steps at or below 50 ns (ramp and ramp_late 20 ns,
testmode, vbe1_first and tester 50 ns). The outputs follow the RTL 100 ns late against a TCK half
period of 0.5 us or more; the ramp and testmode figures at tt are the same within their last
printed digit (ramp idd 68.36 uA, testmode exit 0.287 mV, err_vbuf 0.118 mV). `make grid` runs
every bench with the controller at the 28 corners of benches/grid.toml with no run stopped.
