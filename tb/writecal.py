"""ZQ comparator and write duty detector of the byte's testbench, driven by a view section."""

import math
import numbers

import numpy as np

ZQ_CODES = 72
TRIMS = 64
DUTY_CODES = tuple(range(-15, 16))
WORD_NS = 2.0
ZQ_FIELDS = ("resistor_ohm", "mid_mv", "up_pad_mv", "down_node_mv", "offset_mv", "trim_mv", "trim_neg_mv",
             "noise_mv")
DUTY_FIELDS = ("codes", "straight_mv", "swapped_mv", "offset_mv", "trim_mv", "trim_neg_mv", "noise_mv", "tau_ns")


class SectionError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise SectionError("%s must be a finite number, got %r" % (name, value))
    return float(value)


def _numbers(values, name, count):
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise SectionError("%s must be a list of %d numbers" % (name, count))
    return [_number(value, "%s[%d]" % (name, index)) for index, value in enumerate(values)]


def _fields(section, names, title):
    if not isinstance(section, dict):
        raise SectionError("the %s section must be a JSON object" % title)
    missing = [name for name in names if name not in section]
    extra = [name for name in section if name not in names]
    if missing or extra:
        raise SectionError("%s section: fields missing %s, unknown %s" % (title, missing, extra))


def validate_zq(section):
    """The ZQ section as plain lists and floats, or SectionError."""
    _fields(section, ZQ_FIELDS, "zq")
    zq = {name: _number(section[name], name) for name in ("resistor_ohm", "mid_mv", "offset_mv", "noise_mv")}
    if zq["resistor_ohm"] <= 0 or zq["noise_mv"] < 0:
        raise SectionError("resistor_ohm must be positive and noise_mv not negative")
    zq["up_pad_mv"] = _numbers(section["up_pad_mv"], "up_pad_mv", ZQ_CODES)
    rows = section["down_node_mv"]
    if not isinstance(rows, (list, tuple)) or len(rows) != ZQ_CODES:
        raise SectionError("down_node_mv must hold %d lists" % ZQ_CODES)
    zq["down_node_mv"] = [_numbers(row, "down_node_mv[%d]" % index, ZQ_CODES) for index, row in enumerate(rows)]
    zq["trim_mv"] = _numbers(section["trim_mv"], "trim_mv", TRIMS)
    zq["trim_neg_mv"] = _numbers(section["trim_neg_mv"], "trim_neg_mv", TRIMS)
    return zq


def validate_duty(section):
    """The duty section as plain lists and floats, or SectionError."""
    _fields(section, DUTY_FIELDS, "duty")
    if list(section["codes"]) != list(DUTY_CODES):
        raise SectionError("duty codes must be -15 to 15 in order")
    duty = {"codes": list(DUTY_CODES)}
    for name in ("straight_mv", "swapped_mv"):
        duty[name] = _numbers(section[name], name, len(DUTY_CODES))
    for name in ("offset_mv", "noise_mv", "tau_ns"):
        duty[name] = _number(section[name], name)
    if duty["noise_mv"] < 0 or duty["tau_ns"] <= 0:
        raise SectionError("noise_mv must not be negative and tau_ns must be positive")
    duty["trim_mv"] = _numbers(section["trim_mv"], "trim_mv", TRIMS)
    duty["trim_neg_mv"] = _numbers(section["trim_neg_mv"], "trim_neg_mv", TRIMS)
    return duty


def validate(calibration):
    """A write calibration view: generator, corner and at least one of the zq and duty sections."""
    if not isinstance(calibration, dict):
        raise SectionError("the view must be a JSON object")
    unknown = [name for name in calibration if name not in ("generator", "corner", "zq", "duty")]
    if unknown:
        raise SectionError("unknown view fields %s" % unknown)
    for name in ("generator", "corner"):
        if not isinstance(calibration.get(name), str) or not calibration[name].strip():
            raise SectionError("%s must be a non-empty string" % name)
    if "zq" not in calibration and "duty" not in calibration:
        raise SectionError("the view has neither a zq nor a duty section")
    result = {"generator": calibration["generator"], "corner": calibration["corner"]}
    if "zq" in calibration:
        result["zq"] = validate_zq(calibration["zq"])
    if "duty" in calibration:
        result["duty"] = validate_duty(calibration["duty"])
    return result


def trim_signed(code):
    """The signed trim of a 7-bit code, bit 6 the negative sign."""
    magnitude = code & 0x3F
    return -magnitude if code & 0x40 else magnitude


def duty_signed(code):
    """The signed duty code of a 5-bit code, bit 4 the negative sign."""
    magnitude = code & 0xF
    return -magnitude if code & 0x10 else magnitude


def twos_signed(value, bits):
    return value - (1 << bits) if value >> bits - 1 & 1 else value


def trim_offset_mv(section, trim):
    """Offset that a signed comparator trim adds, from a zq or duty section."""
    if not -63 <= trim <= 63:
        raise SectionError("trim %d outside -63..63" % trim)
    return section["trim_neg_mv"][-trim] if trim < 0 else section["trim_mv"][trim]


def ideal_up(zq):
    """Lowest pull-up code that lifts the pad above the reference, or None."""
    for code, value in enumerate(zq["up_pad_mv"]):
        if value > zq["mid_mv"]:
            return code
    return None


def ideal_down(zq, up):
    """Lowest pull-down code that pulls the node under the reference against pull-up code up, or None."""
    for code, value in enumerate(zq["down_node_mv"][up]):
        if value < zq["mid_mv"]:
            return code
    return None


def duty_balance(duty):
    """Code whose straight and swapped inputs lie closest together, the lower one on a tie."""
    gaps = [abs(straight - swapped) for straight, swapped in zip(duty["straight_mv"], duty["swapped_mv"])]
    return DUTY_CODES[gaps.index(min(gaps))]


def duty_root(duty):
    """Code at which the straight input crosses zero, interpolated, or None."""
    values = duty["straight_mv"]
    for index in range(len(values) - 1):
        if values[index] > 0 >= values[index + 1]:
            fraction = values[index] / (values[index] - values[index + 1])
            return DUTY_CODES[index] + fraction
    return None


class ZqComparator:
    """Replicas, divider and comparator of the ZQ block; one decision a word clock."""

    def __init__(self, zq, seed):
        self.zq = zq
        self.rng = np.random.default_rng(seed)
        self.decisions = 0

    def decide(self, enabled, calibrating, select, up, down, trim):
        """Comparator output for one word clock; 0 while the block is off."""
        if not enabled:
            return 0
        zq = self.zq
        if calibrating:
            value = zq["mid_mv"]
        else:
            if not (0 <= up < ZQ_CODES and 0 <= down < ZQ_CODES):
                raise SectionError("replica code %d or %d outside 0..71" % (up, down))
            value = zq["down_node_mv"][up][down] if select else zq["up_pad_mv"][up]
        self.decisions += 1
        total = value - zq["mid_mv"] + zq["offset_mv"] + trim_offset_mv(zq, trim_signed(trim))
        return int(total + zq["noise_mv"] * self.rng.standard_normal() > 0.0)


class DutyDetector:
    """Two equal RC poles on each of the detector's inputs, the swap, then the trimmed comparator; one
    decision a word clock.

    The swap follows the filter, so both ways are filtered at once and a swap needs no settling. While
    the detector is off its filtered inputs decay to zero. While it calibrates the comparator's input is
    zero, so it decides on its own offset and trim.
    """

    def __init__(self, duty, seed, word_ns=WORD_NS):
        self.duty = duty
        self.rng = np.random.default_rng(seed)
        self.decay = math.exp(-word_ns / duty["tau_ns"])
        self.ramp = word_ns / duty["tau_ns"] * self.decay
        self.first = {False: 0.0, True: 0.0}
        self.second = {False: 0.0, True: 0.0}
        self.decisions = 0

    def step(self, enabled, swapped, code, calibrating=False, trim=0):
        """Advance one word clock with this code and signed trim held; the decision at its end."""
        if not -15 <= code <= 15:
            raise SectionError("duty code %d outside -15..15" % code)
        duty = self.duty
        trim_mv = trim_offset_mv(duty, trim)
        for way in (False, True):
            target = duty["swapped_mv" if way else "straight_mv"][code + 15] if enabled else 0.0
            first, second = self.first[way] - target, self.second[way] - target
            self.second[way] = target + second * self.decay + first * self.ramp
            self.first[way] = target + first * self.decay
        if not enabled:
            return 0
        self.decisions += 1
        value = 0.0 if calibrating else self.second[bool(swapped)]
        return int(value + duty["offset_mv"] + trim_mv + duty["noise_mv"] * self.rng.standard_normal() > 0.0)
