"""What a whole-circuit run costs: CPU seconds per simulated microsecond and accepted points per carrier cycle.

    python3 -m atimbre.cost --start T0 --end T1 [--dir DIR]

reads, from DIR (default $SIGNOFF_DIR), the two `rusage all` reports that benches/cost.sp writes (cost_a.txt
at T0, the start of the measured segment, cost_b.txt at T1, its end), its waveform cost.raw (the carrier
clock, for the cycle count within the segment) and cells.spice (the netlist that ran, for the count of sg13_hv MOS in the macro), and prints
`name = value` lines. The segment's figures are differences of the two reports. Anything missing or
unreadable exits non-zero."""

import argparse
import os
import re
import sys

from . import measure, raw

_FIELDS = {
    "cpu_s": "Transient analysis time",
    "points": "Transient timepoints",
    "iterations": "Transient iterations",
    "rejected": "Rejected timepoints",
    "load_s": "Transient load time",
}


class CostError(ValueError):
    """A report or netlist that does not hold what the cost needs."""


def rusage(text):
    """The transient counters of one `rusage all` report: {cpu_s, points, iterations, rejected, load_s}."""
    out = {}
    for key, label in _FIELDS.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise CostError(f"the report has {len(found)} lines '{label} = ...', one is needed")
        try:
            out[key] = float(found[0])
        except ValueError:
            raise CostError(f"'{label}' is not a number: {found[0]}") from None
    return out


def segment(before, after):
    """The counters of the run between two reports; every counter must grow (or stay)."""
    diff = {key: after[key] - before[key] for key in _FIELDS}
    if any(value < 0 for value in diff.values()) or diff["points"] <= 0:
        raise CostError("the second report does not follow the first")
    return diff


def psp_count(netlist, top):
    """The number of sg13_hv MOS instances under subcircuit `top`, through the hierarchy of `netlist`
    (SPICE text: .subckt ... .ends; instance lines start with x, their last word before parameters being the
    subcircuit's name; the kit's MOS are the subcircuits sg13_hv_nmos and sg13_hv_pmos)."""
    cells, current = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            cells[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            names = [w.lower() for w in words[1:] if "=" not in w]
            if names:
                cells[current].append(names[-1])
    if top.lower() not in cells:
        raise CostError(f"no subcircuit {top} in the netlist")

    def count(cell, depth=0):
        if depth > 20:
            raise CostError("the hierarchy is deeper than 20 levels (a loop?)")
        total = 0
        for child in cells[cell]:
            if child in ("sg13_hv_nmos", "sg13_hv_pmos"):
                total += 1
            elif child in cells:
                total += count(child, depth + 1)
        return total

    return count(top.lower())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atimbre.cost", description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--end", type=float, required=True)
    parser.add_argument("--top", default="analog")
    args = parser.parse_args(argv)
    if not args.dir:
        print("error: no dir: give --dir or run under signoff", file=sys.stderr)
        return 2
    try:
        def text(name):
            try:
                return open(os.path.join(args.dir, name)).read()
            except OSError as error:
                raise CostError(f"cannot read {name}: {error}") from None
        seg = segment(rusage(text("cost_a.txt")), rusage(text("cost_b.txt")))
        waves = raw.read(os.path.join(args.dir, "cost.raw"))
        t = waves["time"]
        clock = raw.vector(waves, "xdut.clk")
        high = 0.7 * max(clock)
        rises, _, _ = measure.edges(t, clock, 0.3 * max(clock), high)
        t0, t1 = args.start, args.end
        if not (t[0] <= t0 < t1 <= t[-1] * (1 + 1e-9)):
            raise CostError(f"the segment {t0:g}-{t1:g} s is not inside the run ({t[0]:g}-{t[-1]:g} s)")
        rises = rises[(rises >= t0) & (rises <= t1)]
        cycles = len(rises) - 1
        if cycles < 2:
            raise CostError("the measured segment holds fewer than two carrier cycles")
        span_us = (t1 - t0) * 1e6
        psp = psp_count(text("cells.spice") + "\n" + text("run.sp"), args.top)
    except (CostError, raw.RawError, measure.MeasureError) as error:
        print(f"error: cost: {error}", file=sys.stderr)
        return 1
    cycle_us = (rises[-1] - rises[0]) * 1e6 / cycles
    figures = {
        "segment_us": span_us,
        "cpu_s_per_us": seg["cpu_s"] / span_us,
        "points_per_us": seg["points"] / span_us,
        "points_per_cycle": seg["points"] / span_us * cycle_us,
        "iterations_per_point": seg["iterations"] / seg["points"],
        "rejected_share": seg["rejected"] / (seg["points"] + seg["rejected"]),
        "load_share": seg["load_s"] / seg["cpu_s"] if seg["cpu_s"] > 0 else 0.0,
        "ms_per_iteration": 1e3 * seg["cpu_s"] / seg["iterations"],
        "psp_count": psp,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
