"""The cost figures from synthetic rusage reports, waveforms and netlists whose answers are known."""

import pytest

from atimbre import cost
from tests import rawfile, signals


def report(cpu, points, iterations, rejected=0, load=None):
    load = 0.8 * cpu if load is None else load
    return (f"Total iterations = {iterations + 3}\nTransient iterations = {iterations}\n"
            f"Transient timepoints = {points}\nAccepted timepoints = {points}\nRejected timepoints = {rejected}\n"
            f"Total analysis time (seconds) = {cpu + 1}\nTransient analysis time = {cpu}\n"
            f"Transient load time = {load}\nTransient iterations for the last time point = 0\n")


NETLIST = """* two levels
.subckt inv a y vdd vss
xp y a vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
xn y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
xr m vss vss rppd w=1u l=10u m=1 b=0
.ends
.subckt analog a y vdd vss
xb1 a m vdd vss buf
xb2 m n vdd vss buf
xi n y vdd vss inv
xc y vss cparasitic C=1f
.ends
"""


def test_rusage_reads_each_counter():
    got = cost.rusage(report(12.5, 4000, 18000, 900, 10.0))
    assert got == {"cpu_s": 12.5, "points": 4000, "iterations": 18000, "rejected": 900, "load_s": 10.0}


def test_rusage_fails_on_a_missing_or_garbled_counter():
    with pytest.raises(cost.CostError):
        cost.rusage(report(1, 2, 3).replace("Transient timepoints = 2\n", ""))
    with pytest.raises(cost.CostError):
        cost.rusage(report(1, 2, 3).replace("Transient analysis time = 1", "Transient analysis time = x"))


def test_segment_is_the_difference_and_must_grow():
    seg = cost.segment(cost.rusage(report(10, 1000, 4000)), cost.rusage(report(30, 3000, 13000)))
    assert seg["cpu_s"] == 20 and seg["points"] == 2000 and seg["iterations"] == 9000
    with pytest.raises(cost.CostError):
        cost.segment(cost.rusage(report(30, 3000, 13000)), cost.rusage(report(10, 1000, 4000)))


def test_psp_count_follows_the_hierarchy():
    # analog: 2 buf (2 inv each, 2 MOS per inv) + 1 inv = 10; buf alone 4; a resistor and a capacitor are no MOS
    assert cost.psp_count(NETLIST, "analog") == 10
    assert cost.psp_count(NETLIST, "buf") == 4
    with pytest.raises(cost.CostError):
        cost.psp_count(NETLIST, "nothere")


def write_run(folder, cpu_a, cpu_b, points_a, points_b, cycles=12):
    (folder / "cost_a.txt").write_text(report(cpu_a, points_a, 4 * points_a))
    (folder / "cost_b.txt").write_text(report(cpu_b, points_b, 4 * points_b))
    t, v = signals.clock(cycles, period=1e-6, vdd=3.3, start=1e-6)
    rawfile.write(folder / "cost.raw", {"time": t, "v(xdut.clk)": v})
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "run.sp").write_text("* deck\nxdut a y vdd 0 analog\n")


def figures(folder, capsys, start=2e-6, end=12e-6):
    assert cost.main(["--dir", str(folder), "--start", str(start), "--end", str(end)]) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_cost_per_us_and_per_cycle(tmp_path, capsys):
    # 10 us measured, 30 CPU s and 5000 points in it, a 1 us carrier: 3 s per us, 500 points per cycle
    write_run(tmp_path, 10.0, 40.0, 1000, 6000)
    got = figures(tmp_path, capsys)
    assert got["cpu_s_per_us"] == pytest.approx(3.0, rel=1e-3)
    assert got["points_per_cycle"] == pytest.approx(500, rel=2e-2)
    assert got["iterations_per_point"] == pytest.approx(4.0)
    assert got["psp_count"] == 10


def test_cost_catches_a_factor_of_two(tmp_path, capsys):
    write_run(tmp_path, 10.0, 70.0, 1000, 6000)
    assert figures(tmp_path, capsys)["cpu_s_per_us"] == pytest.approx(6.0, rel=1e-3)


def test_cost_fails_without_a_report_or_outside_the_run(tmp_path, capsys):
    write_run(tmp_path, 10.0, 40.0, 1000, 6000)
    assert cost.main(["--dir", str(tmp_path), "--start", "2e-6", "--end", "40e-6"]) == 1
    (tmp_path / "cost_b.txt").unlink()
    assert cost.main(["--dir", str(tmp_path), "--start", "2e-6", "--end", "12e-6"]) == 1
