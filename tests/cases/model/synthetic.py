"""Writes the synthetic front-end and interpolator files of this folder.

python tests/cases/model/synthetic.py [FOLDER]
"""

import sys
from pathlib import Path

import numpy as np


FREQUENCY = np.geomspace(1e3, 50e9, 155)


def write_frontend(path, columns, rows):
    lines = ["".join(f" {name:<15}" for name in columns)]
    lines += ["".join(f"{value:16.8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def frontend(folder):
    # 100 ohm with 100 fF across it; a 140 ns coupling high-pass, a zero at 400 MHz, poles at 1.6 and
    # 6 GHz, a gain of 0.6 and 40 ps of delay
    s = 2j * np.pi * FREQUENCY
    zin = 100.0 / (1.0 + s * 100.0 * 100e-15)
    h = (0.6 * s * 140e-9 / (1.0 + s * 140e-9) * (1.0 + s / (2 * np.pi * 400e6))
         / ((1.0 + s / (2 * np.pi * 1.6e9)) * (1.0 + s / (2 * np.pi * 6e9))) * np.exp(-s * 40e-12))
    columns = ["frequency", "zin_re", "zin_im", "h_re", "h_im"]
    rows = list(zip(FREQUENCY, zin.real, zin.imag, h.real, h.imag))
    write_frontend(folder / "frontend_synthetic.txt", columns, rows)

    # the same from 11.2 MHz, and without its h_im column
    write_frontend(folder / "frontend_high_start.txt", columns, rows[81:])
    write_frontend(folder / "frontend_no_h_im.txt", columns[:4], [row[:4] for row in rows])

    # flat: the channel's own response must come out of the model
    flat = [(frequency, 100.0, 0.0, 1.0, 0.0) for frequency in FREQUENCY]
    write_frontend(folder / "frontend_flat.txt", columns, flat)


def pi_delays(path):
    # 550 ps of clock path, 15.625 ps a code, a 4 ps sine INL; the edge clocks 3 ps later, complements 500 ps
    lines = ["# synthetic interpolator delays: 550 ps clock path, 15.625 ps a code, 4 ps sine INL",
             "code t_dsck t_dsckb t_esck t_esckb"]
    for code in range(64):
        delay = 550.0 + 15.625 * code + 4.0 * np.sin(2 * np.pi * code / 64)
        lines.append(f"{code} {delay:.3f} {delay + 500:.3f} {delay + 3:.3f} {delay + 503:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    frontend(folder)
    pi_delays(folder / "pi_synthetic.txt")
