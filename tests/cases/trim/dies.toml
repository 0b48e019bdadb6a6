# Dies built from the core's own circuit equations (live kalvo/core.toml counts), solved at
# 27 C in the test:
#   VBE1 = nf VT ln(I1/IS),  VBE2 = nf VT ln(I2/(area_ratio IS q2_is_scale)),
#   tap voltage = VBE1 + vos,  I2 = (VBE1 + vos - VBE2)/Rbelow,  VREF = VBE1 + vos + I2 Rabove,
#   I1 = (VREF - VBE1)/R1,  resistors = counts x ru_ohm x the die's r1/r2a/r3 scale.
# solve = "vos" or "i_s" sets that parameter so the die's VREF at `code` is the target exactly;
# the arithmetic, given only the die's readings at code 0, must then choose `code`, and the
# neighbour read must land on the die's best code. Defaults: ru_ohm 4190, i_s 7e-19 A,
# q2_is_scale 1, vos 0, scales 1, target 1.200 V. max_err_mv bounds |predicted - die| over codes:
# an offset alone is followed exactly (the arithmetic reads it as Vx), resistor ratio errors not.

[[die]]
name = "nominal"
solve = "i_s"
code = 0
max_err_mv = 0.05

[[die]]
name = "needs_p7_offset"
solve = "vos"
code = 7
max_err_mv = 0.05

[[die]]
name = "needs_m8_offset"
solve = "vos"
code = -8
max_err_mv = 0.05

[[die]]
name = "needs_p7_low_vbe"
solve = "i_s"
code = 7
max_err_mv = 0.05

[[die]]
name = "needs_m8_high_vbe"
solve = "i_s"
code = -8
max_err_mv = 0.05

[[die]]
name = "needs_p7_ratio_error"
r2a_scale = 0.995
r3_scale = 1.010
q2_is_scale = 1.04
solve = "vos"
code = 7
max_err_mv = 0.6

[[die]]
name = "needs_m8_ratio_error"
r2a_scale = 1.005
r3_scale = 0.990
r1_scale = 1.010
q2_is_scale = 0.96
solve = "vos"
code = -8
max_err_mv = 0.6

[[die]]
name = "needs_m3_mixed"
ru_ohm = 3900.0
r3_scale = 1.005
q2_is_scale = 1.02
solve = "vos"
code = -3
max_err_mv = 0.3

[[die]]
name = "needs_p4_mixed"
ru_ohm = 4500.0
r2a_scale = 1.004
vos = 0.0015
solve = "i_s"
code = 4
max_err_mv = 0.1

[[die]]
name = "beyond_reach_low_offset"   # about -9 mV offset: VREF(0) some 80 mV low
vos = -0.009
code = 7
beyond_reach = true
max_err_mv = 0.05

[[die]]
name = "beyond_reach_high_offset"
vos = 0.009
code = -8
beyond_reach = true
max_err_mv = 0.05
