"""Crosstalk onto a quiet victim from one switching neighbour."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from zss import channel, ngspice  # noqa: E402

STEP_AT = 50e-12
EDGE = 20e-12
STOP = 400e-12


def deck(conditions):
    vdd = conditions["vdd"]
    ramp = channel.ramp_for_edge(EDGE)
    step = "pwl(0 0 %g 0 %g %g)" % (STEP_AT, STEP_AT + ramp, vdd)
    return "".join([
        "* crosstalk from one neighbour\n",
        ngspice.preamble(conditions),
        ngspice.bench_model("chan_3line"),
        "\n* neighbour a steps, victim and neighbour b held low\n",
        "Va srca 0 %s\n" % step,
        "Ra srca an 50\n",
        "Rv vn 0 50\n",
        "Rb bn 0 50\n",
        "\n* far ends open on their pads\n",
        "Xline vn an bn vf af bf chan_3line\n",
        "\n.tran 0.5p %g 0 0.5p\n" % STOP,
        ".control\n",
        "run\n",
        "set wr_singlescale\n",
        "set wr_vecnames\n",
        "wrdata crosstalk.txt v(vn) v(vf) v(an) v(af)\n",
        ngspice.CONTROL_END,
        ".endc\n",
        ".end\n",
    ])


def main():
    conditions = ngspice.corner()
    vdd = conditions["vdd"]
    folder = conditions["dir"] / "crosstalk"

    # simulate the step
    print("crosstalk at %s, vdd %.3f V" % (conditions["name"], vdd), flush=True)
    ngspice.run(deck(conditions), "crosstalk", folder)
    table = ngspice.read_table(folder / "crosstalk.txt")
    time = table["time"]

    # time the neighbour's wave along its own line
    # The flight runs from half the launched step at the near pad to half of vdd at the open
    # far pad. It includes both pads and the slow rise of the lossy line, so it is longer
    # than the 27 ps of the bare line and keeps the window on the plateau.
    launched = channel.crossing(time, table["v(an)"], vdd / 4)
    arrived = channel.crossing(time, table["v(af)"], vdd / 2)
    delay = arrived - launched
    print("neighbour launched at %.1f ps, flight %.1f ps" % (launched * 1e12, delay * 1e12), flush=True)

    # victim far-end plateau and peaks
    far = channel.plateau(time, table["v(vf)"], launched + delay, launched + 3 * delay)
    far_peak = channel.worst_peak(table["v(vf)"])
    near_peak = channel.worst_peak(table["v(vn)"])

    print("xtalk_td_ps = %.2f" % (delay * 1e12))
    print("xtalk_far_mv = %.2f" % (far * 1e3))
    print("xtalk_far_peak_mv = %.2f" % (far_peak * 1e3))
    print("xtalk_near_mv = %.2f" % (near_peak * 1e3))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print("crosstalk failed: %s" % error, file=sys.stderr)
        sys.exit(1)
