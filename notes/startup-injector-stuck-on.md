# Start-up injector left half on: VREF held at 1.59 V

Seen: the loop at tt settled at VREF = 1.59 V, OUT = 2.14 V, with SNS 40 mV above A.

Cause: the injector's sense node SX was pulled up by a PMOS 0.42/20 with its gate at VSS, about
1.3 uA, as strong as the VREF sense NMOS (0.5/8) could sink at VGS = 1.6 V. SX sat mid-rail, the
injector stayed partly on and sourced more into GATE than the OTA could sink.

Fix: the pull-up is a copy of the bias current, two PMOS 0.42/20 in series on vbp (about 60 nA);
SX now falls to 25 mV once VREF is up and bias flows, and the injector's settled draw is 58 nA
(ramp bench, tt).
