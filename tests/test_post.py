"""The bench figures from synthetic runs whose answers are known, written as ngspice raw files."""

import numpy as np
import pytest

from atimbre import post
from tests import rawfile, signals

VDD, DVDD, T_CLK0 = 3.0, 1.2, 5e-6


def leg(duties):
    t, v, _ = signals.pwm(duties, vdd=VDD, start=T_CLK0)
    return np.concatenate([[0.0], t]), np.concatenate([[0.0], v])


def step(t, at, high):
    return np.where(t >= at, high, 0.0)


def write_run(path, duty_a, duty_b, t_ready=25e-6, vin=0.0, i_load=0.0, i_pvdd=-0.1, i_avdd=-1e-3, released=False):
    """released: the form of a deck that drives the analog level: no READY, the release is HOLD falling at
    t_ready, and the clock is xdut.clk."""
    ta, va = leg(duty_a)
    tb, vb = leg(duty_b)
    tc, vc = signals.clock(len(duty_a), vdd=VDD, start=T_CLK0)
    grid = np.union1d(np.union1d(ta, tb), np.union1d(tc, np.linspace(0, ta[-1], 2001)))
    grid = grid[(grid >= 0) & (grid <= ta[-1])]
    vectors = {
        "time": grid, "v(en)": step(grid, 1e-6, DVDD), "v(ready)": step(grid, t_ready, DVDD),
        "v(xdut.xana.clk)": np.interp(grid, tc, vc), "v(outa)": np.interp(grid, ta, va), "v(outb)": np.interp(grid, tb, vb),
        "v(inp)": 0.9 + vin / 2 + 0 * grid, "v(inn)": 0.9 - vin / 2 + 0 * grid, "v(pvdd0)": VDD + 0 * grid,
        "i(vavdd)": i_avdd + 0 * grid, "i(vpvdd)": i_pvdd + 0 * grid, "i(vload)": i_load + 0 * grid,
    }
    if released:
        del vectors["v(ready)"], vectors["v(en)"]
        vectors["v(hold)"] = DVDD - step(grid, t_ready, DVDD)
        vectors["v(xdut.clk)"] = vectors.pop("v(xdut.xana.clk)")
    rawfile.write(path, vectors)


def figures(tmp_path, bench, capsys):
    assert post.main([bench, "--dir", str(tmp_path), "--vdd", str(VDD), "--dvdd", str(DVDD)]) == 0
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_wakeup_time_and_pop(tmp_path, capsys):
    duty_a = [0.0] * 20 + [0.6] * 3 + [0.5] * 37
    duty_b = [0.0] * 20 + [0.4] * 3 + [0.5] * 37
    write_run(tmp_path / "wakeup.raw", duty_a, duty_b)
    found = figures(tmp_path, "wakeup", capsys)
    assert found["wake_us"] == pytest.approx(27.0, abs=0.01)     # cycle 23 starts at 28 us; EN at 1 us
    assert found["pop_mv"] == pytest.approx(600.0, abs=2.0)      # (0.6 - 0.4) x 3 V


def test_pop_sign_is_kept_beside_its_magnitude(tmp_path, capsys):
    duty_a = [0.0] * 20 + [0.4] * 3 + [0.5] * 37
    duty_b = [0.0] * 20 + [0.6] * 3 + [0.5] * 37
    write_run(tmp_path / "wakeup.raw", duty_a, duty_b)
    found = figures(tmp_path, "wakeup", capsys)
    assert found["pop_mv"] == pytest.approx(600.0, abs=2.0) and found["pop_signed_mv"] == pytest.approx(-600.0, abs=2.0)


def test_static_gain_efficiency_and_stability(tmp_path, capsys):
    duty_a = [0.0] * 3 + [0.85] * 77
    duty_b = [0.0] * 3 + [0.15] * 77
    duty_b[40] = 0.17        # one cycle off the mean by 0.02
    # Output 0.7 x 3 V = 2.1 V against an input of 1.0 V: gain 2.1, 5 % above 2.
    write_run(tmp_path / "static.raw", duty_a, duty_b, t_ready=8e-6, vin=1.0, i_load=0.06, i_pvdd=-0.05)
    found = figures(tmp_path, "static", capsys)
    assert found["gain_err_pct"] == pytest.approx(5.0, abs=0.1)
    assert found["unstable_cycles"] == 1
    # P(load) = mean(diff x 0.06 A) = 2.1 V x 0.06 A = 126 mW (with the pulse shapes); P(PVDD) = 3 V x 0.05 A.
    assert found["eff_pct"] == pytest.approx(100 * 0.126 / 0.15, rel=0.01)


def test_static_without_ready_fails(tmp_path, capsys):
    write_run(tmp_path / "static.raw", [0.5] * 60, [0.5] * 60, t_ready=1.0, vin=1.0)
    assert post.main(["static", "--dir", str(tmp_path), "--vdd", str(VDD), "--dvdd", str(DVDD)]) == 1


def test_static_window_past_the_run_fails(tmp_path, capsys):
    write_run(tmp_path / "static.raw", [0.5] * 60, [0.5] * 60, t_ready=40e-6, vin=1.0)
    assert post.main(["static", "--dir", str(tmp_path), "--vdd", str(VDD), "--dvdd", str(DVDD)]) == 1


def test_idle_current(tmp_path, capsys):
    write_run(tmp_path / "idle.raw", [0.5] * 60, [0.5] * 60, t_ready=8e-6, i_pvdd=-0.2e-3, i_avdd=-1.1e-3)
    assert figures(tmp_path, "idle", capsys)["iq_ma"] == pytest.approx(1.3, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_is_signed(tmp_path, capsys, sign):
    duty_a = [0.0] * 20 + [0.5 + sign * 0.001] * 40
    write_run(tmp_path / "offset.raw", duty_a, [0.0] * 20 + [0.5] * 40)
    found = figures(tmp_path, "offset", capsys)
    assert found["offset_mv"] == pytest.approx(sign * 3.0, abs=0.05)


def test_missing_vector_fails(tmp_path, capsys):
    rawfile.write(tmp_path / "idle.raw", {"time": np.linspace(0, 1, 3), "v(en)": np.zeros(3)})
    assert post.main(["idle", "--dir", str(tmp_path), "--vdd", str(VDD), "--dvdd", str(DVDD)]) == 1


def test_missing_file_fails(tmp_path, capsys):
    assert post.main(["idle", "--dir", str(tmp_path), "--vdd", str(VDD), "--dvdd", str(DVDD)]) == 1


def test_missing_supply_setting_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["idle", "--dir", str(tmp_path), "--dvdd", str(DVDD)]) == 2


def test_static_released_form_opens_its_window_at_hold_falling(tmp_path, capsys):
    duty_a = [0.0] * 3 + [0.85] * 77
    duty_b = [0.0] * 3 + [0.15] * 77
    write_run(tmp_path / "static.raw", duty_a, duty_b, t_ready=8e-6, vin=1.0, i_load=0.06, i_pvdd=-0.05, released=True)
    found = figures(tmp_path, "static", capsys)
    assert found["t_ready_us"] == pytest.approx(8.0, abs=0.01)
    assert found["gain_err_pct"] == pytest.approx(5.0, abs=0.1)
    assert found["unstable_cycles"] == 0


def test_released_form_without_a_release_fails(tmp_path, capsys):
    write_run(tmp_path / "static.raw", [0.5] * 60, [0.5] * 60, t_ready=1.0, vin=1.0, released=True)
    assert post.main(["static", "--dir", str(tmp_path), "--vdd", str(VDD), "--dvdd", str(DVDD)]) == 1


def test_tone_gain_and_thd_from_a_known_record(tmp_path, capsys):
    """Both legs' duty follow x = 0.7 sin + 0.0014 sin(3) + 0.0007 sin(5) about 0.5 in antiphase, so the
    carrier-averaged output is VDD x: THD = sqrt(0.2^2 + 0.1^2) % = 0.2236 %; the input is 0.35 VDD sin, so
    the gain is exactly 2 (0 dB of error)."""
    f, cycles = 6e3, 220
    centres = T_CLK0 + (np.arange(cycles) + 0.5) * 1e-6
    w = 2 * np.pi * f * centres
    x = 0.7 * np.sin(w) + 0.0014 * np.sin(3 * w) + 0.0007 * np.sin(5 * w)
    write_run(tmp_path / "tone.raw", list(0.5 + x / 2), list(0.5 - x / 2))
    waves = {k: v for k, v in __import__("atimbre.raw", fromlist=["read"]).read(str(tmp_path / "tone.raw")).items()}
    t = waves["time"]
    waves["v(inp)"] = 0.9 + 0.35 * VDD / 2 * np.sin(2 * np.pi * f * t)
    waves["v(inn)"] = 0.9 - 0.35 * VDD / 2 * np.sin(2 * np.pi * f * t)
    rawfile.write(tmp_path / "tone.raw", waves)
    got = figures(tmp_path, "tone", capsys)
    assert got["thd_pct"] == pytest.approx(np.hypot(0.2, 0.1), rel=0.03)
    assert got["h3_pct"] == pytest.approx(0.2, rel=0.05)
    assert got["gain_err_db"] < 0.05


def write_overload(path, off_cycles, cycles=135, clamp_excess=0.3):
    """Release at 8 us; input M = 0.7, M = 1.3 from 20 to 60 us (0.5 us ramps, so the return crosses M = 1.0
    at 60.25 us); leg A at duty 0.98 and leg B idle while clipped, then `off_cycles` cycles at 0.9/0.1 from
    the first cycle after the return (61 us), then 0.85/0.15 to the end. VOP rides clamp_excess above VTH
    while the input is in overload."""
    duty_a = [0.0] * 3 + [0.85] * 12 + [0.98] * 41 + [0.9] * off_cycles
    duty_b = [0.0] * 3 + [0.15] * 12 + [0.0] * 41 + [0.1] * off_cycles
    duty_a += [0.85] * (cycles - len(duty_a))
    duty_b += [0.15] * (cycles - len(duty_b))
    write_run(path, duty_a, duty_b, t_ready=8e-6, released=True)
    waves = __import__("atimbre.raw", fromlist=["read"]).read(str(path))
    t = waves["time"]
    m = np.interp(t, [0, 20e-6, 20.5e-6, 60e-6, 60.5e-6, 1], [0.7, 0.7, 1.3, 1.3, 0.7, 0.7])
    waves["v(inp)"], waves["v(inn)"] = 0.9 + m * VDD / 4, 0.9 - m * VDD / 4
    waves["v(xdut.vth)"], waves["v(xdut.vtl)"] = VDD / 2 + 0 * t, VDD / 4 + 0 * t
    waves["v(xdut.vop)"] = np.where((t > 21e-6) & (t < 59e-6), VDD / 2 + clamp_excess, 3 * VDD / 8)
    waves["v(xdut.von)"] = np.where((t > 21e-6) & (t < 59e-6), VDD / 4 - clamp_excess / 2, 3 * VDD / 8)
    rawfile.write(path, waves)


@pytest.mark.parametrize("off, expected", [(7, 7.75), (14, 14.75)])
def test_overload_recovery_is_counted_from_the_return(tmp_path, capsys, off, expected):
    write_overload(tmp_path / "overload.raw", off)
    found = figures(tmp_path, "overload", capsys)
    assert found["recover_us"] == pytest.approx(expected, abs=0.01)
    assert found["unstable_cycles"] == 0
    assert found["beyond_mv"] == pytest.approx(300.0, abs=1.0)


def test_overload_that_never_recovers_reads_the_whole_run(tmp_path, capsys):
    write_overload(tmp_path / "overload.raw", 7)
    waves = __import__("atimbre.raw", fromlist=["read"]).read(str(tmp_path / "overload.raw"))
    waves["v(outb)"] = np.where(waves["time"] > 130e-6, 0.0, waves["v(outb)"])   # leg B stops 10 cycles before the end
    rawfile.write(tmp_path / "overload.raw", waves)
    found = figures(tmp_path, "overload", capsys)
    assert found["recover_us"] == pytest.approx(139.0 - 60.25, abs=0.01)          # the last clock rise is at 139 us
    assert found["unstable_cycles"] >= 1


def test_overload_without_a_return_or_too_short_fails(tmp_path, capsys):
    write_overload(tmp_path / "overload.raw", 7, cycles=70)           # ends 15 us after the return
    assert post.main(["overload", "--dir", str(tmp_path), "--vdd", str(VDD), "--dvdd", str(DVDD)]) == 1
