#!/usr/bin/env python3
"""The datasheet's curves, each from the runs that feed it:

    python3 doc/curves.py [--wakeup DIR] [--static DIR] [--ota DIR] [--thd CSV] [--out doc] [--revision TEXT]

DIR is the --out folder of a `signoff sim signoff/atimbre.toml BENCH ...` run: each run of the deck is a
folder DIR/spec/BENCH/* holding its deck (run.sp, whose first lines name the corner and parameters), its log
(run.log, and post.log for a bench with a post script), its cells (cells.spice) and what it wrote; the rows'
figures are in DIR/spec/values.csv. CSV is the real-number loop model's THD table, columns corner,m,thd_pct.

  --wakeup  doc/wakeup.png      EN, READY, both legs and the carrier-averaged OUTA - OUTB (wakeup.raw)
  --static  doc/efficiency.png  P(load)/P(PVDD) and P(load) against M (a sweep over m_index)
  --ota     doc/loop.png        the OTA's differential loop gain, magnitude and phase (ota_loop.txt)
  --thd     doc/thd.png         THD at 6 kHz against M, one line per corner, and the 0.05 % limit

Each curve given is drawn; a missing folder, file, run, vector or figure is an error (exit 1), never an
empty plot."""

import argparse
import csv
import io
import os
import re
import subprocess
import sys
import textwrap
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from atimbre import measure, raw  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import PIL.Image  # noqa: E402

SIZE, DPI = (8, 5), 100          # 800 x 500 px
THD_LIMIT = 0.05                 # %, row thd_6k
CAPTION = 0.07                   # share of the height kept for the caption
REVISION = None                  # --revision: the sources the runs simulated, when not the working tree


class CurveError(Exception):
    """A run, file, vector or figure that a curve needs is not there."""


# --- reading the runs ---------------------------------------------------------------------------------

def runs(out, bench):
    """The runs of a bench under a signoff sim --out folder: [(folder, corner, {parameter: value})], from
    the folder's name, each deck's first line ('* run at PROCESS, V, T C') and the .param lines that
    signoff puts before the cells."""
    top = os.path.join(out, "spec", bench)
    if not os.path.isdir(top):
        raise CurveError(f"{top}: no runs of bench {bench} (is {out} the --out folder of a signoff sim of it?)")
    found = []
    corners = corner_names()
    for name in sorted(os.listdir(top)):
        deck = os.path.join(top, name, "run.sp")
        if not os.path.isfile(deck):
            continue
        with open(deck) as f:
            lines = f.read().splitlines()
        head = re.match(r"\*\s*run at ([^,\s]+),\s*([\d.]+)\s*V,\s*(-?[\d.]+)\s*C", lines[0]) if lines else None
        if not head:
            raise CurveError(f"{deck}: its first line is not signoff's '* run at PROCESS, V, T C'")
        # the folder is named after the corner, then any parameters: tt, ss_cold, tt_m_index_0.1_temp_27.0
        named = [c for c in corners if name == c or name.startswith(c + "_")]
        if not named:
            raise CurveError(f"{os.path.join(top, name)}: the folder names none of the corners {', '.join(corners)}")
        corner = max(named, key=len)
        params = {"vdd": float(head.group(2)), "temp": float(head.group(3))}
        for line in lines[1:]:
            if line.startswith(".include cells.spice"):
                break
            m = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
            if m:
                params[m.group(1).lower()] = float(m.group(2))
        found.append((os.path.join(top, name), corner, params))
    if not found:
        raise CurveError(f"{top}: no run folder with a run.sp")
    return found


def corner_names():
    """The corners of the specification (signoff/atimbre.limits.toml)."""
    path = os.path.join(ROOT, "signoff", "atimbre.limits.toml")
    try:
        with open(path, "rb") as f:
            names = [c["name"] for c in tomllib.load(f).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CurveError(f"{path}: cannot read its corners: {error}") from None
    if not names:
        raise CurveError(f"{path}: no [[corner]]")
    return names


def printed(folder):
    """The figures a run printed ('name = number' in run.log and post.log)."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as f:
            for line in f:
                m = re.match(r"\s*(\w+)\s*=\s*([-+\d.eE]+)\s*$", line)
                if m:
                    try:
                        figures[m.group(1).lower()] = float(m.group(2))
                    except ValueError:
                        pass
    return figures


def figure(folder, name):
    figures = printed(folder)
    if name not in figures:
        raise CurveError(f"{folder}: the run printed no {name} (run.log, post.log)")
    return figures[name]


def rows(out):
    """DIR/spec/values.csv as a list of dicts, by its header."""
    path = os.path.join(out, "spec", "values.csv")
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing (signoff sim writes it when the runs end)")
    with open(path, newline="") as f:
        table = list(csv.DictReader(f))
    for need in ("row", "where", "value"):
        if not table or need not in table[0]:
            raise CurveError(f"{path}: no column {need}, or no rows")
    return table


def where_params(where):
    """'tt m_index=0.1 temp=27.0' -> ('tt', {'m_index': 0.1, 'temp': 27.0})."""
    words = where.split()
    params = {}
    for word in words[1:]:
        key, sep, value = word.partition("=")
        if sep:
            try:
                params[key.lower()] = float(value)
            except ValueError:
                params[key.lower()] = value
    return words[0] if words else "", params


def row_value(table, row, corner, **params):
    """The value of a row at a corner and parameters (those named must match)."""
    hits = []
    for entry in table:
        if entry["row"] != row:
            continue
        c, p = where_params(entry["where"])
        if c == corner and all(k in p and abs(float(p[k]) - v) < 1e-9 for k, v in params.items()):
            hits.append(float(entry["value"]))
    if len(hits) != 1:
        raise CurveError(f"values.csv: {len(hits)} values of row {row} at {corner} {params}, one expected")
    return hits[0]


def netlist_words(folder):
    """Which netlists a run simulated, from its cells.spice: signoff puts an extracted cell's netlist there
    with the head line '* CELL, extracted by ...', a schematic with none."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing; cannot tell which netlist the run simulated")
    with open(path, errors="replace") as f:
        text = f.read()
    if re.search(r"^\*\s*core, extracted by", text, re.M):
        return "core (OTA, PWM comparators) from its layout extraction, other cells schematic"
    return "schematic"


def revision():
    """The commit, or 'working tree of' it where files differ from it. This is the tree as it stands when the
    curves are drawn: draw them right after their runs (make curves), or name the runs' tree with --revision."""
    if REVISION:
        return REVISION
    try:
        head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short=7", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    return f"working tree of {head}" if changed else f"commit {head}"


def caption(fig, text):
    """The run's words under the plot, in two lines at most (the plots leave the bottom 7 % free)."""
    fig.text(0.01, 0.01, textwrap.fill(text, 150), fontsize=7.5, color="0.25", ha="left", va="bottom")


def save(fig, path):
    """The figure as an 800 x 500 PNG of 256 colours, which keeps it some tens of kB."""
    drawn = io.BytesIO()
    fig.savefig(drawn, format="png", dpi=DPI)
    plt.close(fig)
    PIL.Image.open(drawn).convert("RGB").quantize(256).save(path, optimize=True)
    size = os.path.getsize(path)
    print(f"{path}: {size // 1024} kB")
    if size > 100 * 1024:
        os.remove(path)
        raise CurveError(f"{path}: {size // 1024} kB, more than 100 kB")


# --- the curves ---------------------------------------------------------------------------------------

def wakeup(out, png):
    """EN and READY, both legs (thin), and the carrier-averaged OUTA - OUTB in mV (the pop), at tt."""
    found = [r for r in runs(out, "wakeup") if r[1] == "tt"]
    if len(found) != 1:
        raise CurveError(f"{out}: {len(found)} wakeup runs at tt, one expected")
    folder, corner, params = found[0]
    waves = raw.read(os.path.join(folder, "wakeup.raw"))
    t = waves["time"]
    en, ready = raw.vector(waves, "en"), raw.vector(waves, "ready")
    outa, outb = raw.vector(waves, "outa"), raw.vector(waves, "outb")
    clk = raw.vector(waves, "xdut.xana.clk")
    vdd = params["vdd"]
    dvdd = params.get("dvdd")
    if dvdd is None:
        raise CurveError(f"{folder}/run.sp: no .param dvdd")
    # the carrier cycles from EN, as atimbre/post.py bounds them for pop_mv
    t_en = measure.crossings(t, en, 0.5 * dvdd)
    t_en = t_en[0][t_en[1] > 0]
    t_rdy = measure.crossings(t, ready, 0.5 * dvdd)
    t_rdy = t_rdy[0][t_rdy[1] > 0]
    if len(t_en) == 0 or len(t_rdy) == 0:
        raise CurveError(f"{folder}/wakeup.raw: EN or READY never rises")
    t_en, t_rdy = t_en[0], t_rdy[0]
    rises = measure.edges(t, clk, 0.3 * vdd, 0.7 * vdd)[0]
    bounds = rises[rises > t_en]
    if len(bounds) < 2:
        raise CurveError(f"{folder}/wakeup.raw: no carrier cycle after EN")
    edges_ = np.concatenate([[t_en], bounds])
    average = measure.cycle_average(t, outa - outb, edges_) * 1e3
    table = rows(out)
    wake_us = row_value(table, "wake_time", corner)
    pop_mv = row_value(table, "wake_pop", corner)

    fig, (top, low) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    us = t * 1e6
    top.plot(us, outa, lw=0.3, color="tab:blue", alpha=0.6, label="OUTA (leg)")
    top.plot(us, outb, lw=0.3, color="tab:orange", alpha=0.6, label="OUTB (leg)")
    top.plot(us, en, lw=1.6, color="k", label="EN (DVDD)")
    top.plot(us, ready, lw=1.6, color="tab:green", ls="--", label="READY (DVDD)")
    top.set_ylabel("V")
    top.set_ylim(-0.2, vdd + 0.3)
    legend = top.legend(loc="upper left", fontsize=8, ncol=4, framealpha=0.9)
    for handle in legend.legend_handles[:2]:
        handle.set_linewidth(1.5)
        handle.set_alpha(1)
    top.set_title(f"Wake-up from EN at {corner} ({vdd:g} V, {params['temp']:g} C): "
                  f"READY {1e6 * (t_rdy - t_en):.1f} us after EN, pop {pop_mv:.2f} mV", fontsize=10)
    # one step per carrier cycle, drawn over the cycle it averages
    low.stairs(average, edges_ * 1e6, color="tab:red", lw=1.2, label="carrier-averaged OUTA - OUTB")
    low.axhline(0, color="0.6", lw=0.6)
    low.axvline((t_en + wake_us * 1e-6) * 1e6, color="tab:green", lw=0.8, ls=":",
                label=f"regulated switching, {wake_us:.1f} us after EN")
    low.set_ylabel("mV")
    low.set_xlabel("time (us)")
    span = max(np.max(np.abs(average)), 1e-3)
    low.set_ylim(-1.6 * span, 1.6 * span)
    low.legend(loc="lower right", fontsize=8, framealpha=0.9)
    for ax in (top, low):
        ax.grid(True, lw=0.3, alpha=0.5)
    low.set_xlim(us[0], us[-1])
    fig.tight_layout(rect=(0, CAPTION, 1, 1))
    caption(fig, f"Bench wakeup, corner {corner}, {netlist_words(folder)}; {revision()}. "
                 f"Pop: largest |carrier-averaged OUTA - OUTB| from EN (limit 30 mV).")
    save(fig, png)


def efficiency(out, png):
    """P(load)/P(PVDD) (row efficiency, values.csv) and P(load) (post.log) against M at tt."""
    table = rows(out)
    points = []
    for folder, corner, params in runs(out, "static"):
        if corner != "tt":
            continue
        if "m_index" not in params:
            raise CurveError(f"{folder}/run.sp: no .param m_index (run with --at m_index=...)")
        at = {"m_index": params["m_index"], "temp": params["temp"]}
        points.append((params["m_index"], row_value(table, "efficiency", corner, **at),
                       figure(folder, "p_load_mw"), folder, params))
    if len(points) < 2:
        raise CurveError(f"{out}: {len(points)} static runs at tt, a sweep over m_index is needed")
    temps = {p[4]["temp"] for p in points}
    if len(temps) != 1:
        raise CurveError(f"{out}: static runs at several temperatures {sorted(temps)}; give one (--at temp=27)")
    points.sort()
    m = np.array([p[0] for p in points])
    eff = np.array([p[1] for p in points])
    pload = np.array([p[2] for p in points])
    params = points[0][4]

    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(m, eff, "o-", color="tab:blue", label="efficiency P(load) / P(PVDD)")
    for x, y in zip(m, eff):
        ax.annotate(f"{y:.1f}", (x, y), textcoords="offset points", xytext=(0, 7), ha="center",
                    fontsize=8, color="tab:blue")
    ax.plot([0.7], [80], "v", color="tab:red", ms=8, label="limit at M = 0.7: at least 80 %")
    ax.set_xlabel("modulation index M (differential output / PVDD)")
    ax.set_ylabel("efficiency (%)", color="tab:blue")
    ax.set_ylim(0, 100)
    ax.set_xlim(0, 1)
    ax.grid(True, lw=0.3, alpha=0.5)
    right = ax.twinx()
    right.plot(m, pload, "s--", color="tab:orange", ms=4, lw=1, label="P(load)")
    right.set_ylabel("P(load) into 32 ohm + 30 uH (mW)", color="tab:orange")
    right.set_ylim(0, 1.1 * max(pload))
    lines = ax.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    ax.legend(lines[0] + more[0], lines[1] + more[1], loc="lower right", fontsize=8, framealpha=0.9)
    ax.set_title(f"Bridge efficiency against static M at tt ({params['vdd']:g} V, {params['temp']:g} C)",
                 fontsize=10)
    fig.tight_layout(rect=(0, CAPTION, 1, 1))
    caption(fig, f"Bench static (DC input, 50 carrier cycles from release + 15 us), corner tt, "
                 f"m_index {', '.join(f'{x:g}' for x in m)}, {netlist_words(points[0][3])}; {revision()}.")
    save(fig, png)


def loop(out, png):
    """The OTA's differential loop gain T (ota_loop.txt: frequency, dB, deg) at tt, ss_cold and ff_hot."""
    table = rows(out)
    curves = {}
    for folder, corner, params in runs(out, "ota"):
        path = os.path.join(folder, "ota_loop.txt")
        if not os.path.isfile(path):
            raise CurveError(f"{path}: missing (benches/ota.sp writes it after its current-injection run)")
        with open(path) as f:
            header = f.readline().split()
        if header != ["frequency", "tdb", "tph"]:
            raise CurveError(f"{path}: columns {header}, expected frequency tdb tph")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[0] < 10 or data.shape[1] != 3 or not np.all(np.isfinite(data)):
            raise CurveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} numbers, too few or not numbers")
        curves[corner] = (data, figure(folder, "ugf_mhz"), row_value(table, "ota_pm", corner), folder, params)
    need = ["tt", "ss_cold", "ff_hot"]
    missing = [c for c in need if c not in curves]
    if missing:
        raise CurveError(f"{out}: no ota run at {', '.join(missing)}")

    fig, (mag, ph) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    colours = {"tt": "k", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    for corner in need:
        data, ugf_mhz, pm, folder, params = curves[corner]
        f, tdb, tph = data[:, 0], data[:, 1], data[:, 2]
        # whole turns off the phase, so that at the unity-gain frequency it lies in (-180, 180]:
        # the phase margin is then its distance above -180 deg
        at_ugf = np.interp(np.log10(ugf_mhz * 1e6), np.log10(f), tph)
        tph = tph - 360 * np.floor((at_ugf + 180) / 360)
        label = f"{corner} ({params['vdd']:g} V, {params['temp']:g} C): PM {pm:.1f} deg at {ugf_mhz:.2f} MHz"
        mag.semilogx(f, tdb, color=colours[corner], lw=1.2, label=label)
        ph.semilogx(f, tph, color=colours[corner], lw=1.2)
        # the unity-gain frequency and phase margin as the bench prints them, where the curve must cross
        mag.plot([ugf_mhz * 1e6], [0], "o", color=colours[corner], ms=4)
        ph.plot([ugf_mhz * 1e6], [pm - 180], "o", color=colours[corner], ms=4)
    mag.axhline(0, color="0.5", lw=0.6)
    ph.axhline(-180, color="0.5", lw=0.6, ls="--")
    mag.set_ylabel("loop gain (dB)")
    ph.set_ylabel("loop gain phase (deg)")
    ph.set_xlabel("frequency (Hz)")
    ph.yaxis.set_major_locator(matplotlib.ticker.MultipleLocator(90))
    for ax in (mag, ph):
        ax.grid(True, lw=0.3, alpha=0.5)
    mag.legend(loc="lower left", fontsize=8, framealpha=0.9)
    mag.set_title("Loop-filter OTA: differential loop gain T with the T network and comparator loads", fontsize=10)
    fig.tight_layout(rect=(0, CAPTION, 1, 1))
    caption(fig, f"Bench ota (Middlebrook double injection), corners tt, ss_cold, ff_hot, "
                 f"{netlist_words(curves['tt'][3])}; {revision()}. Dots: unity gain and phase margin as "
                 f"the bench prints them. FBA, FBB AC-grounded: the T network alone closes this loop, so below "
                 f"the peak |T| falls with its capacitive feedback.")
    save(fig, png)


def thd(path, png):
    """THD at 6 kHz against M, one line per corner, from the real-number loop model's CSV."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: missing (the real-number loop model writes it)")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"corner", "m", "thd_pct"} <= set(reader.fieldnames):
            raise CurveError(f"{path}: columns {reader.fieldnames}, expected corner, m, thd_pct")
        lines = {}
        for n, entry in enumerate(reader, start=2):
            try:
                m, value = float(entry["m"]), float(entry["thd_pct"])
            except (TypeError, ValueError):
                raise CurveError(f"{path}, line {n}: m or thd_pct is not a number") from None
            if not (np.isfinite(m) and np.isfinite(value)) or value <= 0:
                raise CurveError(f"{path}, line {n}: m or thd_pct is not a positive number")
            lines.setdefault(entry["corner"], []).append((m, value))
    if not lines:
        raise CurveError(f"{path}: no rows")

    fig, ax = plt.subplots(figsize=SIZE)
    order = sorted(lines, key=lambda c: ({"tt": 0, "ss_cold": 1, "ff_hot": 2}.get(c, 3), c))
    colours = {"tt": "k", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    for corner in order:
        points = sorted(lines[corner])
        ax.semilogy([p[0] for p in points], [p[1] for p in points], "o-", ms=4, lw=1.2,
                    color=colours.get(corner), label=corner)
    ax.axhline(THD_LIMIT, color="tab:red", lw=1, ls="--", label=f"limit {THD_LIMIT:g} % (at M = 0.7)")
    ax.set_xlabel("modulation index M")
    ax.set_ylabel("THD at 6 kHz (%)")
    ax.grid(True, which="both", lw=0.3, alpha=0.5)
    ax.legend(loc="best", fontsize=8, framealpha=0.9)
    ax.set_title("THD at 6 kHz against M into 32 ohm + 30 uH, harmonics 2-7", fontsize=10)
    fig.tight_layout(rect=(0, CAPTION, 1, 1))
    caption(fig, f"Real-number loop model, 4 periods a point (python3 -m atimbre.model sweep), its parameters from "
                 f"the model bench at each corner (drawn core extracted, other blocks schematic); {revision()}.")
    save(fig, png)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/curves.py", description=__doc__.split("\n")[0])
    parser.add_argument("--wakeup", metavar="DIR", help="signoff sim --out folder of the wakeup bench at tt")
    parser.add_argument("--static", metavar="DIR", help="signoff sim --out folder of static swept over m_index")
    parser.add_argument("--ota", metavar="DIR", help="signoff sim --out folder of ota at tt, ss_cold, ff_hot")
    parser.add_argument("--thd", metavar="CSV", help="the real-number loop model's THD table")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for the PNGs (default doc/)")
    parser.add_argument("--revision", metavar="TEXT",
                        help="the sources the runs simulated, e.g. 'commit 4151fdb' (default: the working tree now)")
    args = parser.parse_args(argv)
    global REVISION
    REVISION = args.revision
    jobs = [(args.wakeup, wakeup, "wakeup.png"), (args.static, efficiency, "efficiency.png"),
            (args.ota, loop, "loop.png"), (args.thd, thd, "thd.png")]
    jobs = [job for job in jobs if job[0] is not None]
    if not jobs:
        parser.error("no curve asked for: give --wakeup, --static, --ota or --thd")
    failed = 0
    for source, draw, name in jobs:
        try:
            draw(source, os.path.join(args.out, name))
        except (CurveError, raw.RawError, measure.MeasureError, OSError) as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
