"""Model view of one corner"""

import json
import math
import numbers
from pathlib import Path

CODES = 256
TRIMS = 64
FIELDS = ("generator", "corner", "ui_ps", "strobe_rise_ps", "strobe_fall_ps", "dq_ps", "read_eye_ps",
          "read_eye_1e15_ps", "trim_mv", "trim_neg_mv", "offset_mv", "noise_mv")


class ViewError(ValueError):
    pass


def write_view(path, **fields):
    """Validate the fields and write them as the view JSON; returns the validated dict."""
    view = validate(fields)
    Path(path).write_text(json.dumps(view, indent=1) + "\n")
    return view


def read_view(path):
    """Read and validate a view JSON; any missing, extra, short or non-finite field raises."""
    path = Path(path)
    if not path.is_file():
        raise ViewError("no view file %s" % path)
    try:
        fields = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ViewError("view %s is not JSON: %s" % (path, error)) from None
    if not isinstance(fields, dict):
        raise ViewError("view %s is not a JSON object" % path)
    return validate(fields)


def validate(fields):
    """The view as plain lists and floats, or ViewError."""
    missing = [name for name in FIELDS if name not in fields]
    extra = [name for name in fields if name not in FIELDS]
    if missing or extra:
        raise ViewError("view fields missing %s, unknown %s" % (missing, extra))
    view = {}
    for name in ("generator", "corner"):
        if not isinstance(fields[name], str) or not fields[name].strip():
            raise ViewError("%s must be a non-empty string" % name)
        view[name] = fields[name]
    view["ui_ps"] = _number(fields["ui_ps"], "ui_ps")
    if view["ui_ps"] <= 0:
        raise ViewError("ui_ps must be positive")
    view["strobe_rise_ps"] = _numbers(fields["strobe_rise_ps"], "strobe_rise_ps", CODES)
    view["strobe_fall_ps"] = _numbers(fields["strobe_fall_ps"], "strobe_fall_ps", CODES)
    view["dq_ps"] = _number(fields["dq_ps"], "dq_ps")
    for name in ("read_eye_ps", "read_eye_1e15_ps"):
        view[name] = _numbers(fields[name], name, 2)
    if not view["read_eye_ps"][0] < view["read_eye_ps"][1]:
        raise ViewError("read_eye_ps must be [left, right] with left < right")
    view["trim_mv"] = _numbers(fields["trim_mv"], "trim_mv", TRIMS)
    view["trim_neg_mv"] = _numbers(fields["trim_neg_mv"], "trim_neg_mv", TRIMS)
    offset = fields["offset_mv"]
    if not isinstance(offset, dict) or sorted(offset) != ["fall", "rise"]:
        raise ViewError("offset_mv must hold exactly rise and fall")
    view["offset_mv"] = {name: _number(offset[name], "offset_mv." + name) for name in ("rise", "fall")}
    view["noise_mv"] = _number(fields["noise_mv"], "noise_mv")
    return view


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ViewError("%s must be a finite number, got %r" % (name, value))
    return float(value)


def _numbers(values, name, count):
    if hasattr(values, "tolist"):
        values = values.tolist()
    if not isinstance(values, (list, tuple)) or len(values) != count:
        raise ViewError("%s must be a list of %d numbers" % (name, count))
    return [_number(value, "%s[%d]" % (name, index)) for index, value in enumerate(values)]
