#!/usr/bin/env python3
"""Channel S21 and step fixture"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from zss import ngspice  # noqa: E402

STEP = 2e-12
STOP = 5.12e-9
RISE_AT = 0.1e-9
FALL_AT = 2.6e-9
RAMP = 20e-12 / 0.6
HEADER = "# made by python3 tests/cases/make_channel_s21.py (ngspice, bench/chan_3line.sp chan_1line, 50 ohm each end)\n"


def deck():
    points = [(0, 0), (RISE_AT - RAMP / 2, 0), (RISE_AT + RAMP / 2, 1), (FALL_AT - RAMP / 2, 1), (FALL_AT + RAMP / 2, 0)]
    source = " ".join("%.4gp %g" % (time * 1e12, value) for time, value in points)
    return ("* strobe line S21 and pulse between 50 ohm ends\n"
            + ngspice.bench_model("chan_3line")
            + "Vsrc src 0 dc 0 ac 1 pwl(%s)\n" % source
            + "Rsrc src near 50\nXline near far chan_1line\nRload far 0 50\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "ac lin 1000 10meg 100g\nlet s21 = 2*v(far)/v(src)\nlet s21re = real(s21)\nlet s21im = imag(s21)\n"
            + "wrdata s21.txt s21re s21im\n"
            + "tran 0.5p %gp 0 0.5p\nwrdata step.txt v(src) v(far)\n" % (STOP * 1e12)
            + ngspice.CONTROL_END + ".endc\n.end\n")


def main():
    folder = ROOT / "build" / "model" / "channel_s21"
    print("simulating the strobe line in %s" % folder, flush=True)
    ngspice.run(deck(), "channel_s21", folder)

    # write the S21
    ac = ngspice.read_table(folder / "s21.txt")
    names = list(ac)
    frequency, real, imag = ac[names[0]], ac["s21re"], ac["s21im"]
    with open(ROOT / "tests/cases/channel_s21.csv", "w") as handle:
        handle.write(HEADER + "frequency_hz,s21_re,s21_im\n")
        for row in zip(frequency, real, imag):
            handle.write("%.6e,%.6e,%.6e\n" % row)

    # write the pulse on a uniform grid
    tran = ngspice.read_table(folder / "step.txt")
    names = list(tran)
    grid = np.arange(int(round(STOP / STEP))) * STEP
    source = np.interp(grid, tran[names[0]], tran["v(src)"])
    far = np.interp(grid, tran[names[0]], tran["v(far)"])
    with open(ROOT / "tests/cases/channel_step.csv", "w") as handle:
        handle.write(HEADER + "time_s,source_v,far_v\n")
        for row in zip(grid, source, far):
            handle.write("%.6e,%.6e,%.6e\n" % row)
    print("S21 %d points to %.0f GHz, step %d points" % (frequency.size, frequency[-1] / 1e9, grid.size), flush=True)


if __name__ == "__main__":
    main()
