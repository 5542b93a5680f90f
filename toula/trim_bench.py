"""Trim bench: the production procedure on one simulated die at one corner."""

import os
import sys
import time

from . import decks
from .fit import read_figures
from .measure import MeasureError
from .model import ROOT, BenchError, corner, simulate
from .trim import TEST_SUPPLY_V, TEST_TEMPERATURE_C, TRIM_LOAD_A, TrimError, choose_code

# Both runs share this text up to the control block, so the header's seed gives them one mismatch draw.
CIRCUIT = """{title}
.include {header}
.include {netlist}
.include {root}/spice/toula.spice

xdut vin vref vout 0 trim0 trim1 trim2 toula
.param code=4
.include {root}/bench/trim_code.inc

vsupply supply 0 pwl(0 0 10u {test_supply})
rsupply supply vin 1
vrefsrc refsrc 0 pwl(0 0 10u 0.6)
rref refsrc vref 20k
iload vout 0 pwl(0 0 15u 0 20u {trim_load})

.control
save v(vout) v(xdut.xcore.vbn)
* The res_xhigh_po body's resistance turns negative far outside its range, and a wild Newton step
* at power-up can overflow its expression; 1 TOhm from each node to ground keeps the matrix regular.
option rshunt=1e12
"""

# at the tester: code 4, trim load
MEASURE = """
option temp={test_temperature}
tran 200n 60u
meas tran test_vout avg v(vout) from=55u to=60u
meas tran test_vbn avg v(xdut.xcore.vbn) from=55u to=60u
let vout_test = test_vout
let vbn_test = test_vbn
print vout_test vbn_test
"""

# The same die at the corner with its code, over load. The register loads the code at power-up.
# Plateaus of 10 uA, 100 uA, 1 mA and 2 mA with 5 us edges; VOUT falls with load, so the ends bound it.
CORNER_CHECK = """
alter @vsupply[pwl] = [ 0 0 10u {vdd} ]
alter @iload[pwl] = [ 0 0 15u 0 20u 10u 80u 10u 85u 100u 110u 100u 115u 1m 140u 1m 145u 2m ]
alter vlevel0 dc = {level0}
alter vlevel1 dc = {level1}
alter vlevel2 dc = {level2}
option temp={temperature}
tran 200n 170u
meas tran plateau_light avg v(vout) from=75u to=80u
meas tran plateau_low avg v(vout) from=105u to=110u
meas tran plateau_high avg v(vout) from=135u to=140u
meas tran plateau_full avg v(vout) from=165u to=170u
meas tran corner_vbn avg v(xdut.xcore.vbn) from=165u to=170u
let vout_light = plateau_light
let vout_low = plateau_low
let vout_high = plateau_high
let vout_full = plateau_full
let vbn_corner = corner_vbn
print vout_light vout_low vout_high vout_full vbn_corner
"""

END = """echo "done = 1"
.endc
.end
"""

PLATEAUS = ("vout_light", "vout_low", "vout_high", "vout_full")


def site_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise BenchError("SIGNOFF_TEMP not set")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {text!r}") from None


def circuit(site, title):
    return CIRCUIT.format(title=title, header=site["header"], netlist=site["netlist"], root=ROOT,
                          test_supply=TEST_SUPPLY_V, trim_load=TRIM_LOAD_A)


def prepare_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(decks.SPICEINIT)


def check_bias(level, where):
    if not 0.3 < level < 0.65:
        raise BenchError(f"{where}: VBN at {level:.3f} V, so the bias cell is not at its operating point")


def main():
    began = time.monotonic()
    try:
        site = corner()
        temperature = site_temperature()
        folder = site["folder"]
        prepare_folder(folder)
        measure = MEASURE.format(test_temperature=TEST_TEMPERATURE_C)

        # reading at the tester
        log = simulate(folder, "measure", circuit(site, "TOULA trim: reading at code 4") + measure + END)
        figures = read_figures(log, ("vout_test", "vbn_test"))
        check_bias(figures["vbn_test"], "reading")
        trim = choose_code(figures["vout_test"])

        # the same die at its corner, with the reading repeated first
        levels = {f"level{bit}": (trim.code >> bit) & 1 for bit in range(3)}
        check = CORNER_CHECK.format(vdd=site["vdd"], temperature=temperature, **levels)
        log = simulate(folder, "corner", circuit(site, "TOULA trim: trimmed die at its corner") + measure + check + END)
        again = read_figures(log, ("vout_test", "vbn_corner") + PLATEAUS)
        if abs(again["vout_test"] - figures["vout_test"]) > 1e-7:
            raise BenchError(f"the corner run read {again['vout_test']:.7f} V at the tester's conditions against "
                             f"{figures['vout_test']:.7f} V in the first run, so it is not the same die")
        check_bias(again["vbn_corner"], "corner run")
    except (BenchError, MeasureError, TrimError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    error = max(abs(again[name] - 1.2) for name in PLATEAUS)
    print(f"vout_test_v = {figures['vout_test']:.7g}")
    print(f"code = {trim.code}")
    print(f"code_wanted = {trim.wanted}")
    print(f"clipped = {int(trim.clipped)}")
    for name in PLATEAUS:
        print(f"{name}_v = {again[name]:.7g}")
    print(f"trim_error_mv = {error * 1e3:.6g}")
    print(f"run_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
