"""Rows of a run at the channel length that ran"""

import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\S+), ")


class LengthError(ValueError):
    pass


def row_lengths(config_path, corner):
    """Channel lengths in mm at which each row of the configuration and its includes is judged at corner."""
    config_path = Path(config_path)
    root = config_path.resolve().parent.parent
    tables = [tomllib.loads(config_path.read_text())]
    if "include" in tables[0]:
        includes = tables[0]["include"]
        for name in [includes] if isinstance(includes, str) else includes:
            tables.append(tomllib.loads((root / name).read_text()))

    default = None
    for table in tables:
        for entry in table.get("corner", []):
            if entry.get("name") == corner:
                default = entry.get("params", {}).get("chanmm")
    if default is None:
        raise LengthError("corner %s sets no chanmm in %s or its includes" % (corner, config_path))

    lengths = {}
    for table in tables:
        for row in table.get("spec", []):
            value = row.get("at", {}).get("chanmm", default)
            values = value if isinstance(value, list) else [value]
            lengths[row["name"]] = {float(item) for item in values}
    return lengths


def keep_length(lines, lengths, chanmm):
    """The lines without the rows judged at another length, and the names of those rows."""
    kept, dropped = [], []
    for line in lines:
        match = ROW.match(line)
        if match and match.group(1) in lengths and float(chanmm) not in lengths[match.group(1)]:
            dropped.append(match.group(1))
        else:
            kept.append(line)
    return kept, dropped


def main(argv):
    if len(argv) != 4:
        print("usage: lengths.py CONFIG CORNER CHANMM < OUTPUT", file=sys.stderr)
        return 2
    config, corner, chanmm = argv[1:]
    try:
        kept, dropped = keep_length(sys.stdin.read().splitlines(), row_lengths(config, corner), float(chanmm))
    except (LengthError, OSError, ValueError, KeyError) as error:
        print("lengths: %s" % error, file=sys.stderr)
        return 2
    for line in kept:
        print(line)
    if dropped:
        print("rows judged at another channel length, left out here: %s" % ", ".join(dropped))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
