#!/usr/bin/env python3
"""gm/ID, ID/W, gm*r_o, r_o*ID, fT and VGS tables of the kit's core devices, from ngspice DC sweeps."""

import argparse
import concurrent.futures
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

# device: (polarity, shortest L)
DEVICES = {
    "nfet_01v8_lvt": ("n", 0.15),
    "nfet_01v8": ("n", 0.15),
    "pfet_01v8": ("p", 0.15),
    "pfet_01v8_lvt": ("p", 0.35),
}
LENGTHS = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 3.0, 4.0)
WIDTH = 10.0
VDS = 0.6
STEP = 0.01
COLUMNS = ("l_um", "vgs_v", "id_per_w_a_um", "gm_id", "gm_ro", "ro_id_v", "ft_hz", "vth_v")


def lengths(device):
    shortest = DEVICES[device][1]
    return sorted({shortest, *(length for length in LENGTHS if length >= shortest)})


def deck(device, corner):
    polarity = DEVICES[device][0]
    sign = 1 if polarity == "n" else -1
    lines = [f"* {device} sweep at {corner}", kit.header(corner)]
    saves, names = [], []
    for index, length in enumerate(lengths(device)):
        name = f"xm{index}"
        drain, gate = f"d{index}", "g"
        lines.append(f"{name} {drain} {gate} 0 0 sky130_fd_pr__{device} L={length} W={WIDTH} nf=1 "
                     f"ad={WIDTH * 0.29:.4f} as={WIDTH * 0.29:.4f} pd={2 * (WIDTH + 0.29):.4f} ps={2 * (WIDTH + 0.29):.4f} "
                     f"nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1")
        lines.append(f"vd{index} {drain} 0 {sign * VDS}")
        inner = f"@m.{name}.msky130_fd_pr__{device}"
        saves += [f"{inner}[{quantity}]" for quantity in ("id", "gm", "gds", "cgg", "vth")]
        names.append(inner)
    lines.append("vg g 0 0")
    lines.append(".control")
    lines.append("save v(g) " + " ".join(saves))
    lines.append(f"dc vg 0 {sign * 1.8} {sign * STEP}")
    lines.append("wrdata sweep.txt v(g) " + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run(device, corner, out):
    text, names = deck(device, corner)
    with tempfile.TemporaryDirectory(prefix="gmid") as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\n")
        Path(folder, "sweep.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
        data_file = Path(folder, "sweep.txt")
        if result.returncode or not data_file.exists():
            raise RuntimeError(f"ngspice failed for {device} at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = np.loadtxt(data_file)
    # wrdata gives x/y pairs for each vector
    vgs = np.abs(data[:, 1])
    rows = []
    for index, length in enumerate(lengths(device)):
        block = data[:, 2 + index * 10: 2 + (index + 1) * 10]
        drain, gm, gds, cgg, vth = (np.abs(block[:, 2 * k + 1]) for k in range(5))
        keep = drain > 1e-13
        with np.errstate(divide="ignore", invalid="ignore"):
            table = np.column_stack([
                np.full(keep.sum(), length), vgs[keep], drain[keep] / WIDTH, gm[keep] / drain[keep],
                gm[keep] / gds[keep], drain[keep] / gds[keep], gm[keep] / (2 * np.pi * cgg[keep]), vth[keep]])
        if not np.all(np.isfinite(table)) or len(table) < 50:
            raise RuntimeError(f"{device} L={length} at {corner}: sweep gave unusable data")
        rows.append(table)
    path = out / f"{device}_{corner}.csv"
    np.savetxt(path, np.vstack(rows), delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(device, corner) for device in DEVICES for corner in kit.CORNERS]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        for path in pool.map(run, *zip(*jobs), [out] * len(jobs)):
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
