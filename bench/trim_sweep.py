"""Writes bench/trim_sweep.sp, which visits every ordered pair of trim codes in one transient."""

from pathlib import Path

DECK = Path(__file__).resolve().parent / "trim_sweep.sp"
CODES = range(8)
RESET_CODE = 4
FIRST_WRITE_US = 50
SPACING_US = 20
LAST_WINDOW_US = 30
EDGE_US = 0.002
SKEW_US = 0.002


def circuit(start):
    """Eulerian circuit of the complete directed graph on the codes, by Hierholzer's method."""
    unused = {code: [other for other in CODES if other != code] for code in CODES}
    stack, codes = [start], []
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(unused[code].pop(0))
        else:
            codes.append(stack.pop())
    return codes[::-1]


def level_source(bit, codes, times):
    level = (codes[0] >> bit) & 1
    points = [f"0 {level}"]
    for time, code in zip(times, codes[1:]):
        new = (code >> bit) & 1
        if new != level:
            start = time + SKEW_US * bit
            points.append(f"{start:.3f}u {level} {start + EDGE_US:.3f}u {new}")
            level = new
    lines, line = [], f"vlevel{bit} level{bit} 0 pwl("
    for point in points:
        if len(line) + len(point) > 96:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    return lines


def deck():
    codes = circuit(RESET_CODE)
    pairs = list(zip(codes, codes[1:]))
    assert sorted(pairs) == [(a, b) for a in CODES for b in CODES if a != b]
    times = [FIRST_WRITE_US + SPACING_US * index for index in range(len(pairs))]
    stop = times[-1] + LAST_WINDOW_US
    lines = ["TOULA trim code sweep: every ordered pair of codes written once, 20 us apart",
             "* typed out by trim_sweep.py; edit the script, not this file",
             ".include ../spice/toula.spice", "",
             "xdut vin vref vout 0 trim0 trim1 trim2 toula",
             ".include trim_register.inc", "",
             "vsupply supply 0 pwl(0 0 10u {vdd})",
             "rsupply supply vin 1",
             "vrefsrc refsrc 0 pwl(0 0 10u 0.6)",
             "rref refsrc vref 20k", "",
             "* load from after the supply ramp",
             "iload vout 0 pwl(0 0 15u 0 20u {iload})", "",
             f"* codes {' '.join(map(str, codes))}",
             f"* from reset at code {RESET_CODE}, one write each {SPACING_US} us from {FIRST_WRITE_US} us,"
             " TRIM1 2 ns and TRIM2 4 ns after TRIM0"]
    for bit in range(3):
        lines += level_source(bit, codes, times)
    lines += ["", ".control",
              "save v(vout) v(xdut.fb) v(vref) v(level0) v(level1) v(level2) v(xdut.xcore.vbn)",
              "+ @m.xdut.xcore.xboost.xmpd.msky130_fd_pr__nfet_01v8[id]",
              f"tran 50n {stop}u",
              f"meas tran vbn_v avg v(xdut.xcore.vbn) from={stop - 10}u to={stop}u", "",
              "if vbn_v > 0.3 & vbn_v < 0.65",
              "  let vout = v(vout)",
              "  let fb = v(xdut.fb)",
              "  let vref = v(vref)",
              "  let code = v(level0) + 2 * v(level1) + 4 * v(level2)",
              "  let pull = @m.xdut.xcore.xboost.xmpd.msky130_fd_pr__nfet_01v8[id]",
              "  set wr_singlescale",
              "  set wr_vecnames",
              "  wrdata trim_sweep.txt vout fb vref code pull",
              "else",
              '  echo "vbn out of range: no data"',
              "  print vbn_v",
              "end",
              ".endc", "",
              ".param iload=10u",
              ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    DECK.write_text(deck())
    print(f"wrote {DECK}")
