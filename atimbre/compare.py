"""The loop model's THD against the transistors' at each corner where both were measured:

    python3 -m atimbre.compare build/signoff/atimbre/spec/values.csv

reads the figures that `signoff run signoff/atimbre.toml` wrote (rows thd_6k, the real-number model's THD at
6 kHz, and tone_thd, the transistors' over one period of the same tone) and prints, for each corner, both
figures and their ratio in dB; a corner where they differ by more than 3 dB is printed as a listed miss.
The transistors show mechanisms that the model leaves out unless it is given them (doc/model.md), so a miss
gates nothing: it exits 0 whatever the figures. It exits 1 when the file is missing or garbled, or when
either row has no figure at tt."""

import csv
import math
import sys

LIMIT_DB = 3.0


class CompareError(Exception):
    pass


def figures(path):
    """{row: {where: value}} from signoff's values.csv (columns row, where, value, unit, netlist)."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error.strerror}") from None
    table = {}
    for row in rows:
        try:
            name, where, value = row["row"], row["where"], float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"{path}: a line that is not row, where, value: {row}") from None
        table.setdefault(name, {})[where] = value
    return table


def compare(table):
    """[(corner, model, transistors, dB, within)] for every corner where both rows have a figure."""
    model, tone = table.get("thd_6k", {}), table.get("tone_thd", {})
    if "tt" not in model or "tt" not in tone:
        raise CompareError(f"no figure at tt for {'thd_6k' if 'tt' not in model else 'tone_thd'}")
    out = []
    for corner in sorted(set(model) & set(tone), key=lambda c: (c != "tt", c)):
        m, t = model[corner], tone[corner]
        if not (m > 0 and t > 0):
            raise CompareError(f"at {corner}: THD figures must be positive (model {m}, transistors {t})")
        db = 20 * math.log10(m / t)
        out.append((corner, m, t, db, abs(db) <= LIMIT_DB))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    try:
        lines = compare(figures(argv[0]))
    except CompareError as error:
        print(f"error: compare: {error}", file=sys.stderr)
        return 1
    misses = 0
    for corner, m, t, db, within in lines:
        misses += not within
        print(f"THD at 6 kHz, M = 0.7, {corner}: model {m:.4f} %, transistors {t:.4f} %, {db:+.1f} dB: "
              f"{'within 3 dB' if within else 'MISS (listed; doc/model.md)'}")
    print(f"model against transistors: {len(lines)} of its corners compared, {misses} listed as misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
