"""Driver output resistance"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from zss import ngspice

LEGS = 8
CODE_MAX = 8 * LEGS + 7
TARGET_OHM = 50.0
FRACTIONS = (0.2, 0.5, 0.8)
HALF = 0.5
STEPS = 10
DECK_PAIRS = 12
WORKERS = 2

# Codes whose steps are held against the plan's 2.5 %, around five legs
FIVE_LEGS = 40


class MeasurementError(ValueError):
    pass


def leg_levels(code):
    """The eleven select levels of a code in eighths of a leg, as the decks drive them.

    code // 8 whole legs are on as a thermometer from leg 0, and bits 2, 1 and 0 of the code
    turn on the 1/2, 1/4 and 1/8 legs.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= CODE_MAX:
        raise MeasurementError("driver code %r is not an integer from 0 to %d" % (code, CODE_MAX))
    code = int(code)
    return [leg < code >> 3 for leg in range(LEGS)] + [bool(code >> bit & 1) for bit in (2, 1, 0)]


def output_resistance(vpad, current, vdd, side, fractions=FRACTIONS):
    """Resistance at the given fractions of vdd from a DC sweep of the pad.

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
    for fraction in fractions:
        level = fraction * vdd
        if level < vpad[0] - 1e-9 or level > vpad[-1] + 1e-9:
            raise MeasurementError("sweep from %g to %g V misses %g V" % (vpad[0], vpad[-1], level))
        amps = float(np.interp(level, vpad, current))

        # reject a driver that is off or pulls the wrong way
        if side == "up" and amps <= 0 or side == "down" and amps >= 0:
            raise MeasurementError("pull-%s current %g A at %g V has the wrong sign" % (side, amps, level))
        table[fraction] = (vdd - level) / amps if side == "up" else level / -amps
    return table


def impedance_error_pct(up_ohm, down_ohm, target=TARGET_OHM):
    """Largest deviation of the pull-up and pull-down resistance from target, in percent."""
    values = []
    for side, ohm in (("pull-up", up_ohm), ("pull-down", down_ohm)):
        if isinstance(ohm, bool):
            raise MeasurementError("%s resistance %r is not a number" % (side, ohm))
        try:
            ohm = float(ohm)
        except (TypeError, ValueError):
            raise MeasurementError("%s resistance %r is not a number" % (side, ohm)) from None
        if not np.isfinite(ohm) or ohm <= 0:
            raise MeasurementError("%s resistance %r is not a positive number" % (side, ohm))
        values.append(ohm)
    return 100.0 * max(abs(ohm - target) for ohm in values) / target


def code_steps(ohms):
    """Each step's fall in resistance as a fraction of the resistance before it, code k to k + 1.

    ohms holds the resistance at consecutive codes from 1 upward (code 0 is off). A negative
    step is a code that weakens the driver.
    """
    ohms = np.asarray(ohms, dtype=float)
    if ohms.ndim != 1 or ohms.size < 2 or not np.all(np.isfinite(ohms)) or np.any(ohms <= 0):
        raise MeasurementError("need two or more positive finite resistances")
    return 1.0 - ohms[1:] / ohms[:-1]


def selects(code):
    return " ".join("high" if level else "0" for level in leg_levels(code))


def deck(conditions, pairs, name="driver_dc"):
    """A DC deck with two drivers a (up, down) code pair, one pulling up and one down, the pads forced together."""
    vdd = conditions["vdd"]
    lines = ["* driver output resistance", ngspice.preamble(conditions).rstrip(),
             "Vsupply vdd 0 %g" % vdd, "Vhigh high 0 %g" % vdd, "Vforce force 0 0", ""]
    names = []
    for index, (up, down) in enumerate(pairs):
        codes = "%s %s" % (selects(up), selects(down))
        for side, din in (("up", "high"), ("down", "0")):
            tag = "%s%d" % (side, index)
            lines.append("Xd%s %s high %s pad%s vdd 0 zss_drv" % (tag, din, codes, tag))
            lines.append("Vm%s force pad%s 0" % (tag, tag))
            names.append("i(vm%s)" % tag)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              "dc Vforce 0 %g %g" % (vdd * (1 + 0.1 / STEPS), vdd / STEPS),
              "wrdata %s.txt v(force) %s" % (name, " ".join(names)),
              ngspice.CONTROL_END.rstrip(), ".endc", ".end", ""]
    return "\n".join(lines)


def resistances(conditions, folder, pairs, fractions=FRACTIONS, name="driver_dc"):
    """Output resistance of the driver at each (up, down) code pair.

    Returns one {"up": {fraction: ohm}, "down": {fraction: ohm}} a pair, the pull-up taken from
    the up code with din high and the pull-down from the down code with din low. The pairs are
    split over decks of DECK_PAIRS, since a deck's operating point costs more than in proportion
    to its size.
    """
    pairs = [(int(up), int(down)) for up, down in pairs]
    if not pairs:
        raise MeasurementError("no code pairs to simulate")
    for up, down in pairs:
        leg_levels(up), leg_levels(down)
        if up == 0 or down == 0:
            raise MeasurementError("code 0 leaves the driver off, so it has no output resistance")
    folder = Path(folder)
    parts = [pairs[start:start + DECK_PAIRS] for start in range(0, len(pairs), DECK_PAIRS)]
    names = [name if len(parts) == 1 else "%s_%d" % (name, index) for index in range(len(parts))]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(ngspice.run, deck(conditions, part, label), label, folder)
                for part, label in zip(parts, names)]
        for run in runs:
            run.result()

    # current into the forcing source is current out of the driver
    tables = []
    for part, label in zip(parts, names):
        data = ngspice.read_table(folder / ("%s.txt" % label))
        for index in range(len(part)):
            table = {}
            for side in ("up", "down"):
                key = "i(vm%s%d)" % (side, index)
                if key not in data:
                    raise MeasurementError("data file %s.txt lacks %s" % (label, key))
                table[side] = output_resistance(data["v(force)"], -data[key], conditions["vdd"], side, fractions)
            tables.append(table)
    return tables


def half_swing(conditions, folder, up, down):
    """Pull-up resistance at code up and pull-down resistance at code down, at half swing."""
    [table] = resistances(conditions, folder, [(up, down)], (HALF,))
    return table["up"][HALF], table["down"][HALF]


def main():
    """Every code of both sides at the corner: resistance at 20, 50 and 80 % of swing, and the steps."""
    conditions = ngspice.corner()
    folder = conditions["dir"] / "driver"
    print("driver alone at %s, %.3f V, codes 1 to %d" % (conditions["name"], conditions["vdd"], CODE_MAX),
          flush=True)
    codes = list(range(1, CODE_MAX + 1))
    tables = resistances(conditions, folder, [(code, code) for code in codes])

    print("driver: code up_20 up_50 up_80 down_20 down_50 down_80 (ohm)")
    for code, table in zip(codes, tables):
        print("driver: %2d %s" % (code, " ".join("%7.1f" % table[side][fraction]
                                                 for side in ("up", "down") for fraction in FRACTIONS)))
    for side in ("up", "down"):
        ohms = [table[side][HALF] for table in tables]
        steps = code_steps(ohms)
        near = steps[FIVE_LEGS - 2:FIVE_LEGS]
        spread = max(max(abs(table[side][fraction] / table[side][HALF] - 1) for fraction in FRACTIONS)
                     for code, table in zip(codes, tables) if 35 <= table[side][HALF] <= 70)
        print("%s_monotonic = %d" % (side, int(np.all(steps > 0))))
        print("%s_step_min_pct = %.3f" % (side, 100 * steps.min()))
        print("%s_step_five_legs_pct = %.3f" % (side, 100 * near.max()))
        print("%s_ohm_code1 = %.1f" % (side, ohms[0]))
        print("%s_ohm_code%d = %.1f" % (side, CODE_MAX, ohms[-1]))
        print("%s_spread_pct = %.2f" % (side, 100 * spread))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, MeasurementError) as error:
        print("driver run failed: %s" % error, file=sys.stderr)
        sys.exit(1)
