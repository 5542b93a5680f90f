The curves in this folder are made by `tools/datasheet_plots.py` (`make plots`) from `signoff sim` runs of the regulator's benches at tt, on the extracted core cells. They were last drawn on 2026-12-25, with the output trim at code 4.
