import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import merge_fingers  # noqa: E402

# three fingers of one device, one of them written with drain and source swapped, a second
# device on the same nets but another gate, and a capacitor
EXTRACTED = """* cell, extracted by Magic
.subckt cell A G H S B
X0 A G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=4 l=2
X1 S G A B sky130_fd_pr__nfet_01v8 ad=1.5 pd=2.5 as=3.5 ps=4.5 w=4 l=2
X2 A H S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=4 l=2
X3 A G S B sky130_fd_pr__nfet_01v8 ad=2k pd=1m as=0 ps=0 w=4 l=2
C0 A S 1.5e-15
.ends
"""


def test_fingers_merged_with_sums(tmp_path):
    lines, fingers, devices = merge_fingers.merge(EXTRACTED.splitlines())
    assert (fingers, devices) == (4, 2)
    merged = [line for line in lines if line.startswith("X")]
    assert merged[0] == ("X0 A G S B sky130_fd_pr__nfet_01v8 ad=2002.5 as=6.5 pd=4.501 ps=8.5 "
                         "w=12 l=2 nf=3")
    assert merged[1].endswith("w=4 l=2 nf=1")
    assert " H " in merged[1]
    assert "C0 A S 1.5e-15" in lines
    assert lines.index("C0 A S 1.5e-15") > lines.index(merged[1])


def test_other_length_kept_apart():
    text = EXTRACTED.replace("X2 A H S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=4 l=2",
                             "X2 A G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=1 ps=2 w=4 l=4")
    _, fingers, devices = merge_fingers.merge(text.splitlines())
    assert (fingers, devices) == (4, 2)


def test_garbled_parameter_fails():
    text = EXTRACTED.replace("w=4 l=2\nX1", "w=four l=2\nX1")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text.splitlines())


def test_missing_width_fails():
    text = EXTRACTED.replace("ps=4 w=4 l=2", "ps=4 l=2")
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text.splitlines())


def test_missing_file_and_no_device_fail(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt cell A B\nC0 A B 1f\n.ends\n")
    with pytest.raises(SystemExit):
        merge_fingers.main([str(empty), str(tmp_path / "out.spice")])
    assert not (tmp_path / "out.spice").exists()
