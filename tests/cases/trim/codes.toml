# 4-bit two's-complement fuse code: code 0 (unblown) is the centre tap, +7 the highest VREF,
# -8 (1000) the lowest.
bits = [
  { code = -8, bits = 0b1000 }, { code = -7, bits = 0b1001 }, { code = -2, bits = 0b1110 },
  { code = -1, bits = 0b1111 }, { code = 0, bits = 0b0000 }, { code = 1, bits = 0b0001 },
  { code = 7, bits = 0b0111 },
]

# Codes and bit patterns outside the range, each raising TrimCodeError that names it.
bad_codes = [8, -9, 16, -100]
bad_bits = [16, -1, 0b10000]
