"""Driver-alone run: output resistance and leg count."""

import sys
from pathlib import Path

import numpy as np

from zss import ngspice

LEGS = 8
TARGET_OHM = 50.0
FRACTIONS = (0.2, 0.5, 0.8)
STEPS = 40


class MeasurementError(ValueError):
    pass


def output_resistance(vpad, current, vdd, side):
    """Resistance at 20, 50 and 80 % of vdd from a DC sweep of the pad.

    current is what the driver sources into the pad (negative while it sinks). The pull-up
    resistance is (vdd - v) / current and the pull-down resistance v / -current, the static
    definition used for memory I/O drivers.
    """
    if side not in ("up", "down"):
        raise MeasurementError("side must be 'up' or 'down', not %r" % (side,))
    vpad = np.asarray(vpad, dtype=float)
    current = np.asarray(current, dtype=float)
    if vpad.ndim != 1 or vpad.shape != current.shape or vpad.size < 2:
        raise MeasurementError("pad voltage and current must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(vpad)) and np.all(np.isfinite(current))):
        raise MeasurementError("sweep holds NaN or infinity")
    if np.any(np.diff(vpad) <= 0):
        raise MeasurementError("pad voltage must rise through the sweep")
    if not vdd > 0:
        raise MeasurementError("vdd must be positive, not %r" % (vdd,))

    table = {}
    for fraction in FRACTIONS:
        level = fraction * vdd
        if level < vpad[0] or level > vpad[-1]:
            raise MeasurementError("sweep from %g to %g V misses %g V" % (vpad[0], vpad[-1], level))
        amps = float(np.interp(level, vpad, current))

        # reject a driver that is off or pulls the wrong way
        if side == "up" and amps <= 0 or side == "down" and amps >= 0:
            raise MeasurementError("pull-%s current %g A at %g V has the wrong sign" % (side, amps, level))
        table[fraction] = (vdd - level) / amps if side == "up" else level / -amps
    return table


def nearest_count(tables, target=TARGET_OHM):
    """The leg count whose mean of pull-up and pull-down at 50 % is nearest target.

    tables maps a leg count to {"up": {fraction: ohm}, "down": {fraction: ohm}}.
    """
    if not tables:
        raise MeasurementError("no leg counts to choose from")
    errors = {}
    for count, table in tables.items():
        try:
            mean = 0.5 * (table["up"][0.5] + table["down"][0.5])
        except (KeyError, TypeError):
            raise MeasurementError("leg count %r lacks a 50 %% resistance" % (count,))
        errors[count] = abs(mean - target)
    return min(sorted(errors), key=lambda count: errors[count])


def deck(conditions, vdd):
    """A DC deck with a driver at each leg count, pulling up and down, the pads forced together."""
    lines = ["* driver-alone output resistance", ngspice.preamble(conditions).rstrip(),
             "Vsupply vdd 0 %g" % vdd, "Vhigh high 0 %g" % vdd, "Vforce force 0 0", ""]
    names = []
    for count in range(1, LEGS + 1):
        legs = " ".join("high" if leg < count else "0" for leg in range(LEGS))
        selects = "%s 0 0 0 %s 0 0 0" % (legs, legs)
        for side, din in (("up", "high"), ("down", "0")):
            tag = "%s%d" % (side, count)
            lines.append("Xd%s %s high %s pad%s vdd 0 zss_drv" % (tag, din, selects, tag))
            lines.append("Vm%s force pad%s 0" % (tag, tag))
            names.append("i(vm%s)" % tag)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              "dc Vforce 0 %g %g" % (vdd, vdd / STEPS),
              "wrdata driver_dc.txt v(force) " + " ".join(names),
              ngspice.CONTROL_END.rstrip(), ".endc", ".end", ""]
    return "\n".join(lines)


def pick_legs(conditions, folder):
    """Run the driver alone and return (leg count, table at that count).

    The table maps "up" and "down" to {0.2: ohm, 0.5: ohm, 0.8: ohm}.
    """
    folder = Path(folder)
    vdd = conditions["vdd"]
    ngspice.run(deck(conditions, vdd), "driver_dc", folder)
    data = ngspice.read_table(folder / "driver_dc.txt")

    # current into the forcing source is current out of the driver
    tables = {}
    for count in range(1, LEGS + 1):
        tables[count] = {}
        for side in ("up", "down"):
            key = "i(vm%s%d)" % (side, count)
            if key not in data:
                raise MeasurementError("data file lacks %s" % key)
            tables[count][side] = output_resistance(data["v(force)"], -data[key], vdd, side)

    count = nearest_count(tables)
    return count, tables[count]


def main():
    conditions = ngspice.corner()
    folder = conditions["dir"] / "driver"
    print("driver alone at %s, %.3f V" % (conditions["name"], conditions["vdd"]), flush=True)
    count, table = pick_legs(conditions, folder)

    for side in ("up", "down"):
        print("pull-%s: %s" % (side, ", ".join("%.1f ohm at %d %%" % (table[side][fraction], fraction * 100)
                                                for fraction in FRACTIONS)))
    values = [table[side][fraction] for side in ("up", "down") for fraction in FRACTIONS]
    print("legs = %d" % count)
    print("rout_min_ohm = %.2f" % min(values))
    print("rout_max_ohm = %.2f" % max(values))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasurementError) as error:
        print("driver run failed: %s" % error, file=sys.stderr)
        sys.exit(1)
