The curves in this folder are made by `tools/datasheet_plots.py` (`make plots`) from `signoff sim` runs of the regulator's benches at tt, on the extracted core cells, with the output trim at code 4. They were last drawn on 2026-12-26, on the circuit with the comparator's tail steered to the OTA and the OTA's fixed tail at four fingers, at commit eea3f0f; that run drew every curve the same as the one before it, byte for byte.

ngspice gives the divider's res_xhigh_po bodies no noise, so the noise bench adds their thermal noise back. The dashed curves in `noise.png` show what ngspice gives without it.
