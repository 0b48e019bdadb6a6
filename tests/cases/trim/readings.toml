# Trim arithmetic cases: readings at code 0 (V) and the expected code or error.
# The [core] table is a frozen copy of the first-cut counts, so the expected codes below stay
# valid when kalvo/core.toml changes; the dies in dies.toml use the live counts.
[core]
area_ratio = 8
nf = 1.028
r1_units = 42
r2a_units = 38
seg_shunt_units = 1
ladder_units = 15
r2b_units = 0
r3_units = 5
centre_tap = 8

# --- Codes (predicted steps near code 0 are about 6.2 mV at these readings) ---
[[case]]
name = "nominal"
vref = 1.2000
vbe1 = 0.7700
vbe2 = 0.7100
code = 0

[[case]]
name = "high_by_10mv"
vref = 1.2105
vbe1 = 0.7700
vbe2 = 0.7100
code = -2

[[case]]
name = "low_by_15mv"
vref = 1.1850
vbe1 = 0.7700
vbe2 = 0.7100
code = 2

[[case]]
name = "target_1v25_just_past_p7"   # 2 mV past VREF(+7), under half its step: not beyond reach
vref = 1.2000
vbe1 = 0.7700
vbe2 = 0.7100
target = 1.2500
code = 7
beyond_reach = false

[[case]]
name = "beyond_reach_high"
vref = 1.3500
vbe1 = 0.7700
vbe2 = 0.7100
code = -8
beyond_reach = true

[[case]]
name = "beyond_reach_low"
vref = 1.0500
vbe1 = 0.7700
vbe2 = 0.7100
code = 7
beyond_reach = true

# --- Bad readings: error class and the words the message must carry ---
[[case]]
name = "vbe1_below_0v4"
vref = 1.2000
vbe1 = 0.3500
vbe2 = 0.3000
error = "TrimReadingError"
names = ["VBE1", "0.3500"]

[[case]]
name = "vbe1_above_1v0"
vref = 1.2000
vbe1 = 1.0500
vbe2 = 0.9900
error = "TrimReadingError"
names = ["VBE1", "1.0500"]

[[case]]
name = "vbe2_equal_vbe1"
vref = 1.2000
vbe1 = 0.7700
vbe2 = 0.7700
error = "TrimReadingError"
names = ["VBE2", "0.7700"]

[[case]]
name = "vbe2_above_vbe1"
vref = 1.2000
vbe1 = 0.7700
vbe2 = 0.8000
error = "TrimReadingError"
names = ["VBE2", "0.8000"]

[[case]]
name = "vref_below_1v0"
vref = 0.9500
vbe1 = 0.7700
vbe2 = 0.7100
error = "TrimReadingError"
names = ["VREF", "0.9500"]

[[case]]
name = "vref_above_1v4"
vref = 1.4500
vbe1 = 0.7700
vbe2 = 0.7100
error = "TrimReadingError"
names = ["VREF", "1.4500"]

[[case]]
name = "vref_not_a_reading"
vref = nan
vbe1 = 0.7700
vbe2 = 0.7100
error = "TrimReadingError"
names = ["VREF", "nan"]

[[case]]
name = "vref_not_above_vbe1"
vref = 1.0000
vbe1 = 1.0000
vbe2 = 0.9400
error = "TrimReadingError"
names = ["VREF", "VBE1", "1.0000"]

[[case]]
name = "target_out_of_range"
vref = 1.2000
vbe1 = 0.7700
vbe2 = 0.7100
target = 1.5000
error = "TrimError"
names = ["target", "1.5"]
