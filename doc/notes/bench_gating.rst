A measure that printed past its own check
=========================================

The first supply rejection deck named its ``meas`` result ``psrr_1k_db``. ngspice prints every
``meas`` result as it is taken, so the figure reached sign-off even when the operating point had
landed at VOUT = 1.77 V and the check below it refused to print: the row read -0.12 dB instead of
no figure.

Fix: a figure that a check gates is computed under another name and printed with ``print`` inside
the check (``rejection_1k`` becomes ``psrr_1k_db`` only there). The other decks follow the same rule.
