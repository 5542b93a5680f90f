* trim register at code 4 (TRIM2 high), powered from VOUT, 10k drive on each bit
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 vout 10k
