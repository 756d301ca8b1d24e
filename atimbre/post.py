"""Figures of the whole-circuit benches from the waveforms their decks write.

    python3 -m atimbre.post BENCH [--dir DIR] [--vdd V --dvdd V]

reads DIR/BENCH.raw (DIR defaults to $SIGNOFF_DIR, the run's folder; vdd and dvdd default to
$SIGNOFF_VDD and $SIGNOFF_DVDD) and prints `name = value` lines. The decks save these vectors:
  en, ready (macro pins) or, where the deck drives the analog level with the sequencer's signals, hold
  (the release is HOLD falling); outa, outb (bridge outputs at the pins), inp, inn (input pins),
  xdut.xana.clk or xdut.clk (the carrier's clock, AVDD level), i(vavdd), i(vpvdd) (supply sources),
  i(vload) (receiver current, from OUTA to OUTB), pvdd0 (the supply's source node); overload also
  xdut.vop, xdut.von (the OTA's outputs) and xdut.vth, xdut.vtl (the triangle's peak and valley levels).
Windows start at the first carrier clock rise at or after READY (or the release) + 15 us and are counted
in carrier cycles; a run that never shows READY or release fails. Any missing vector or failed
measurement exits non-zero."""

import argparse
import os
import sys

import numpy as np

from . import measure, raw

GAIN = 2.0              # Rfb / Rin = 400 k / 200 k: the closed-loop gain the figures are held to
SETTLE = 15e-6          # window start after READY
F_TONE = 6e3            # the tone bench's input frequency
CYCLES = {"static": 50, "idle": 20, "offset": 10, "overload": 50}
RECOVERED = 0.01        # a regulated cycle's differential duty lies this close to the final window's mean


class Run:
    def __init__(self, path, vdd, dvdd):
        self.waves = raw.read(path)
        self.t = self.waves["time"]
        self.vdd, self.dvdd = vdd, dvdd

    def v(self, name):
        return raw.vector(self.waves, name)

    def has(self, name):
        try:
            raw.vector(self.waves, name)
        except raw.RawError:
            return False
        return True

    def rise(self, name, level):
        times, dirs, _ = measure.crossings(self.t, self.v(name), level)
        return times[dirs > 0]

    def t_enable(self):
        """EN rising at the macro, or for a deck that drives the analog level, BIAS_EN rising."""
        name = "en" if self.has("en") else "bias_en"
        found = self.rise(name, 0.5 * self.dvdd)
        if len(found) == 0:
            raise measure.MeasureError(f"{name.upper()} never rises")
        return found[0]

    def t_ready(self):
        """READY rising, or for a deck that drives the analog level, the release (HOLD falling)."""
        if self.has("ready"):
            found = self.rise("ready", 0.5 * self.dvdd)
            if len(found) == 0:
                raise measure.MeasureError("READY never rises: the macro did not wake")
            return found[0]
        times, dirs, _ = measure.crossings(self.t, self.v("hold"), 0.5 * self.dvdd)
        if len(times[dirs < 0]) == 0:
            raise measure.MeasureError("neither READY nor a release (HOLD falling) is in the run")
        return times[dirs < 0][0]

    def clock(self):
        name = "xdut.xana.clk" if self.has("xdut.xana.clk") else "xdut.clk"
        rises, _, _ = measure.edges(self.t, self.v(name), 0.3 * self.vdd, 0.7 * self.vdd)
        return rises

    def legs(self, bounds):
        """Duty and edge count of each leg in each cycle."""
        out = []
        for leg in ("outa", "outb"):
            rises, falls, state = measure.edges(self.t, self.v(leg), 0.3 * self.vdd, 0.7 * self.vdd)
            out.append(measure.duty(rises, falls, state, bounds))
        return out

    def window(self, cycles):
        t_ready = self.t_ready()
        return t_ready, measure.cycle_bounds(self.clock(), t_ready + SETTLE, cycles)

    def diff(self):
        return self.v("outa") - self.v("outb")

    def all_cycles_from_enable(self):
        t_en = self.t_enable()
        clock = self.clock()
        return t_en, clock[clock > t_en]


def wakeup(run):
    t_en, bounds = run.all_cycles_from_enable()
    t_ready = run.t_ready()
    if bounds[-1] < t_ready + SETTLE:
        raise measure.MeasureError("the run ends before READY + 15 us")
    (duty_a, count_a), (duty_b, count_b) = run.legs(bounds)
    first = measure.first_regulated(duty_a, duty_b, count_a, count_b)
    pop = measure.pop(run.t, run.diff(), bounds, t_en)
    return {"t_ready_us": (t_ready - t_en) * 1e6, "wake_us": (bounds[first] - t_en) * 1e6, "pop_mv": abs(pop) * 1e3,
            "pop_signed_mv": pop * 1e3}


def static(run):
    t_ready, bounds = run.window(CYCLES["static"])
    (duty_a, count_a), (duty_b, count_b) = run.legs(bounds)
    out = measure.cycle_average(run.t, run.diff(), bounds).mean()
    inp = measure.cycle_average(run.t, run.v("inp") - run.v("inn"), bounds).mean()
    p_load = measure.cycle_average(run.t, run.diff() * run.v("i(vload)"), bounds).mean()
    p_supply = measure.cycle_average(run.t, -run.v("pvdd0") * run.v("i(vpvdd)"), bounds).mean()
    if p_supply <= 0:
        raise measure.MeasureError("the PVDD supply delivers no power")
    return {"t_ready_us": t_ready * 1e6, "window_us": (bounds[-1] - bounds[0]) * 1e6,
            "eff_pct": 100 * p_load / p_supply, "gain_err_pct": measure.gain_error_pct(out, inp, GAIN),
            "vout_mean": out, "vin_mean": inp, "duty_a": duty_a.mean(), "duty_b": duty_b.mean(),
            "unstable_cycles": measure.unstable_cycles(duty_a, duty_b, count_a, count_b), "p_load_mw": p_load * 1e3}


def tone(run):
    t_ready, bounds = run.window(1)
    t0 = bounds[0]
    out = measure.tone_amplitude(run.t, run.diff(), F_TONE, t0)
    inp = measure.tone_amplitude(run.t, run.v("inp") - run.v("inn"), F_TONE, t0)
    # THD from the carrier-averaged output over the same period: each whole carrier cycle inside it is one
    # sample at its middle, harmonics 2-7 against the fundamental
    clock = run.clock()
    cycles = clock[(clock >= t0) & (clock <= t0 + 1 / F_TONE)]
    if len(cycles) < 2:
        raise measure.MeasureError("no whole carrier cycle inside the tone's period")
    averages = measure.cycle_average(run.t, run.diff(), cycles)
    amplitudes = measure.harmonics(0.5 * (cycles[1:] + cycles[:-1]), averages, F_TONE)
    return {"t_ready_us": t_ready * 1e6, "vout_pk": out, "vin_pk": inp,
            "gain_err_db": measure.gain_error_db(out, inp, GAIN),
            "thd_pct": measure.thd_pct(amplitudes), "h3_pct": 100 * amplitudes[2] / amplitudes[0],
            "h5_pct": 100 * amplitudes[4] / amplitudes[0], "window_cycles": len(cycles) - 1}


def idle(run):
    t_ready, bounds = run.window(CYCLES["idle"])
    current = -(run.v("i(vavdd)") + run.v("i(vpvdd)"))
    return {"t_ready_us": t_ready * 1e6, "iq_ma": measure.cycle_average(run.t, current, bounds).mean() * 1e3,
            "iq_avdd_ma": measure.cycle_average(run.t, -run.v("i(vavdd)"), bounds).mean() * 1e3}


def offset(run):
    t_ready, bounds = run.window(CYCLES["offset"])
    t_en, all_bounds = run.all_cycles_from_enable()
    pop = measure.pop(run.t, run.diff(), all_bounds[all_bounds <= bounds[-1]], t_en)
    return {"t_ready_us": t_ready * 1e6, "offset_mv": measure.cycle_average(run.t, run.diff(), bounds).mean() * 1e3,
            "pop_mv": abs(pop) * 1e3}


def overload(run):
    """Recovery from M = 1.3 back to M = 0.7: the input's return is the last fall of the differential input
    through 0.5 x vdd (M = 1.0, between the two levels); the reference is the mean differential duty of the
    last 50 cycles, which must start at least 20 us after the return."""
    t_ready = run.t_ready()
    vin = run.v("inp") - run.v("inn")
    times, dirs, _ = measure.crossings(run.t, vin, 0.5 * run.vdd)
    ups = times[dirs > 0]
    ups = ups[ups > t_ready]
    if len(ups) == 0:
        raise measure.MeasureError("the input never enters overload after the release")
    downs = times[(dirs < 0) & (times > ups[0])]
    if len(downs) == 0:
        raise measure.MeasureError("the input never returns from overload")
    t_in, t_back = ups[0], downs[0]
    clock = run.clock()
    bounds = clock[clock >= t_back]
    cycles = CYCLES["overload"]
    if len(bounds) < cycles + 1 or bounds[-cycles - 1] < t_back + 20e-6:
        raise measure.MeasureError(f"the run ends before {cycles} cycles that start 20 us after the return")
    (duty_a, count_a), (duty_b, count_b) = run.legs(bounds)
    differential = duty_a - duty_b
    reference = differential[-cycles:].mean()
    good = (count_a == 2) & (count_b == 2) & (np.abs(differential - reference) <= RECOVERED)
    bad = np.nonzero(~good)[0]
    first = bad[-1] + 1 if len(bad) else 0
    # a run whose last cycle is still unregulated never recovered: its figure is the whole run after the return
    recover = (bounds[first] if first < len(good) else bounds[-1]) - t_back
    last = bounds[-cycles - 1:]
    out = measure.cycle_average(run.t, run.diff(), last).mean()
    inp = measure.cycle_average(run.t, vin, last).mean()
    inside = (run.t >= t_in) & (run.t <= t_back)
    beyond = max(np.max(run.v(n)[inside] - run.v("xdut.vth")[inside]) for n in ("xdut.vop", "xdut.von"))
    below = max(np.max(run.v("xdut.vtl")[inside] - run.v(n)[inside]) for n in ("xdut.vop", "xdut.von"))
    return {"t_ready_us": t_ready * 1e6, "t_overload_us": t_in * 1e6, "t_return_us": t_back * 1e6,
            "recover_us": recover * 1e6, "unstable_cycles": measure.unstable_cycles(
                duty_a[-cycles:], duty_b[-cycles:], count_a[-cycles:], count_b[-cycles:]),
            "gain_err_pct": measure.gain_error_pct(out, inp, GAIN), "beyond_mv": 1e3 * max(beyond, below)}


BENCHES = {"wakeup": wakeup, "static": static, "tone": tone, "idle": idle, "offset": offset, "overload": overload}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m atimbre.post", description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--dvdd", type=float, default=os.environ.get("SIGNOFF_DVDD"))
    args = parser.parse_args(argv)
    for name in ("dir", "vdd", "dvdd"):
        if getattr(args, name) in (None, ""):
            print(f"error: no {name}: give --{name} or run under signoff", file=sys.stderr)
            return 2
    try:
        figures = BENCHES[args.bench](Run(os.path.join(args.dir, f"{args.bench}.raw"), float(args.vdd), float(args.dvdd)))
    except (raw.RawError, measure.MeasureError) as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
