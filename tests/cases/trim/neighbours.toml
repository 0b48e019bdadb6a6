# Neighbours read to choose: VREF (V) measured at the chosen code and its neighbours.
[[case]]
name = "prediction_confirmed"
codes = [-1, 0, 1]
vref = [1.1939, 1.2002, 1.2066]
code = 0

[[case]]
name = "prediction_one_low"
codes = [2, 3, 4]
vref = [1.1905, 1.1968, 1.2031]
code = 4

[[case]]
name = "at_top_end"
codes = [6, 7]
vref = [1.1898, 1.1971]
code = 7

[[case]]
name = "at_bottom_end"
codes = [-8, -7]
vref = [1.2049, 1.2102]
code = -8

[[case]]
name = "other_target"
codes = [-1, 0, 1]
vref = [1.1939, 1.2002, 1.2066]
target = 1.2050
code = 1

[[case]]
name = "code_out_of_range"
codes = [6, 7, 8]
vref = [1.1898, 1.1971, 1.2044]
error = "TrimCodeError"
names = ["code", "8"]

[[case]]
name = "vref_reading_out_of_range"
codes = [-1, 0, 1]
vref = [1.1939, 0.0000, 1.2066]
error = "TrimReadingError"
names = ["VREF at code +0", "0.0000"]

[[case]]
name = "nothing_read"
codes = []
vref = []
error = "TrimError"
names = ["no VREF readings"]
