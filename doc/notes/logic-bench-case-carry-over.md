# Logic bench: a case started from the outputs of the one before

Every case runs in the same Icarus process. A case lowered rst_n and read the outputs in the same time step, before the reset had reached them, so the plant's first cycle ran with the band, trim and modes that the previous case had left. A case's path then depended on the cases before it, and a run with --only could differ from the whole bench. For example, second_slow_loss_steps_band_up calibrated to code 7 from cycle 384 after second_loss_steps_band, and to code 9 from cycle 448 when run alone.

Each case now holds reset for one cycle before its first read, so every case starts from the reset outputs whatever ran before it.
