# Model test cases (tests/test_model.py)

- `tt_loop_table.txt`: the table `model_loop_table.txt` that the model bench (benches/model.py)
  wrote at tt in the run `signoff sim signoff/kalvo.toml model --corner tt` on commit 7a88689
  (extracted kalvo_core and kalvo_amp, the other leaves schematic; the run on 9840efc wrote the
  same file). Rows: 1 Hz to
  100 MHz, 20 a decade; columns, as ngspice's wrdata writes them, (f, value) pairs of
  Re T, Im T, Re h, Im h, Re PSNA, Im PSNA (T broken at OUT/GATE, h with the OTA inputs held,
  PSNA of the closed product top). The test fits T and h on it and compares with the PSNA.
- `garbled_loop_table.txt`: made from the first rows of that table: a short row, a NaN
  and a line of text, which the table reader must refuse.
