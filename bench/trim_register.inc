* trim register in the always-on domain, powered from VOUT, 10k drive on each bit
* Each bit follows its level (0 or 1) on nets level0, level1 and level2, which the deck drives.
btrim0 trim0_drive 0 v = v(vout) * v(level0)
btrim1 trim1_drive 0 v = v(vout) * v(level1)
btrim2 trim2_drive 0 v = v(vout) * v(level2)
rtrim0 trim0_drive trim0 10k
rtrim1 trim1_drive trim1 10k
rtrim2 trim2_drive trim2 10k
