# writes the wrdata records in this folder that the measurement tests read
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

CLOCK_PERIOD = 1e-6
CLOCK_DUTY = 0.4
CLOCK_EDGE = 5e-9
CLOCK_FIRST_RISE = 0.25e-6
SUPPLY = 1.2

STEP_TIME = 20e-6
STEP_ZETA = 0.5
STEP_WN = 2.0 * math.pi * 500e3
STEP_FROM = 0.55
STEP_TO = 0.62


def header(names):
    return "".join(f" {name:<15}" for name in names) + "\n"


def row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def clock_record():
    corners = []
    levels = []
    for index in range(7):
        rise = CLOCK_FIRST_RISE + index * CLOCK_PERIOD
        fall = rise + CLOCK_DUTY * CLOCK_PERIOD
        corners += [rise - CLOCK_EDGE / 2, rise + CLOCK_EDGE / 2, fall - CLOCK_EDGE / 2, fall + CLOCK_EDGE / 2]
        levels += [0.0, SUPPLY, SUPPLY, 0.0]
    corners = np.array(corners)
    stop = 6e-6

    # uneven grid plus the corners, as ngspice places breakpoints on source edges
    samples = np.arange(30)
    grid = 0.2e-6 * samples + 0.037e-6 * (samples % 3)
    time = np.unique(np.concatenate([[0.0], grid, corners[corners < stop], [stop]]))
    clock = np.interp(time, corners, levels)
    trim = np.full_like(time, SUPPLY)

    text = header(["time", "v(clk_out)", 'v("trim[6]")'])
    text += "".join(row(values) for values in zip(time, clock, trim))
    return text


def step_record():
    steps = np.where(np.arange(120) % 2 == 0, 70e-9, 130e-9)
    time = 18e-6 + np.concatenate([[0.0], np.cumsum(steps)])
    t = np.maximum(time - STEP_TIME, 0.0)
    root = math.sqrt(1.0 - STEP_ZETA**2)
    envelope = np.exp(-STEP_ZETA * STEP_WN * t) / root
    response = 1.0 - envelope * np.sin(STEP_WN * root * t + math.acos(STEP_ZETA))
    value = STEP_FROM + (STEP_TO - STEP_FROM) * response

    return header(["time", "v(x.vth)"]) + "".join(row(values) for values in zip(time, value))


def main(folder=HERE):
    folder = Path(folder)
    good = clock_record()
    lines = good.splitlines(keepends=True)

    # last row cut halfway, without its newline
    truncated = "".join(lines[:-1]) + lines[-1][: len(lines[-1]) // 2]

    # a letter O in place of a zero in one clock sample
    fields = lines[10].split()
    fields[1] = fields[1].replace("0e", "Oe")
    garbled = "".join(lines[:10]) + " " + "  ".join(fields) + " \n" + "".join(lines[11:])

    records = {
        "good.txt": good,
        "truncated.txt": truncated,
        "garbled.txt": garbled,
        "header_only.txt": lines[0],
        "step.txt": step_record(),
    }
    for name, text in records.items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
