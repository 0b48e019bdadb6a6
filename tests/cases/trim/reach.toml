# Predicted reach and steps with the live kalvo/core.toml, against the budget of design-review
# findings F4 and F14. vbe2 = "design" means a die with no offset: VBE2 = VBE1 - P / G(c).
[budget]
reach_p7_min_mv = 37.0      # VREF(+7) - VREF(0) at least
reach_m8_max_mv = -40.0     # VREF(-8) - VREF(0) at most
max_step_mv = 6.8           # no step above

[[reach]]
name = "nominal_readings"   # VREF 1.200, VBE1 0.770, VBE2 0.710 (P/dVBE 7.17 against G(c))
vref = 1.200
vbe1 = 0.770
vbe2 = 0.710
xfail.reach_m8_mv = "counts R2a 31.4 (RN 3.4 + 28) + 15||(1||3||4.5) + 4, R1 34.5: the arithmetic gives VREF(-8) - VREF(0) = -39.2 mV at P 0.43 V, dVBE 60 mV; the transistors give -41.7 mV at tt and -40.7 mV at ss_cold (trim bench, row trim_reach_down met)"

[[reach]]
name = "no_offset_p430"
vref = 1.200
vbe1 = 0.770
vbe2 = "design"
xfail.reach_m8_mv = "counts R2a 31.4 (RN 3.4 + 28) + 15||(1||3||4.5) + 4, R1 34.5: the arithmetic gives VREF(-8) - VREF(0) = -39.0 mV at P 0.43 V (F14); the transistors give -41.7 mV at tt"

[[reach]]
name = "no_offset_p420"     # the architecture's nominal P
vref = 1.200
vbe1 = 0.780
vbe2 = "design"
xfail.reach_m8_mv = "counts R2a 31.4 (RN 3.4 + 28) + 15||(1||3||4.5) + 4, R1 34.5: the arithmetic gives VREF(-8) - VREF(0) = -38.2 mV at P 0.42 V (F14); the transistors give -41.7 mV at tt"
