"""The closed form of the THD of a closed-loop naturally sampled PWM amplifier from its phase and duty-cycle
error: W. Shu and J. S. Chang, "THD of closed-loop analog PWM class-D amplifiers", IEEE TCAS-I 55(6), 2008,
eq. 9 (with eq. 3b for x and eq. 7 for A and y):

    THD = sqrt( [J1(x M^2 / 2) / 2]^2
              + [ 1 / (M |1 + GH(3 f_in)|) sum_m 2 y J_m(m A pi / 2) cos(m theta) J_3(m M pi / 2) ]^2 )
    x = pi f_in / (8 tau2 fc^2),   A = 2 J0(pi M / 2) / pi |GH(fc)|,   y = 2 (-1)^m / (m pi)

evaluated from the loop model's parameters. The paper's loop is normalised (output and triangle from 0 to
1, the PWM gain 1); Atimbre's is mapped onto it so:
  - GH is the architecture's loop L(s) = K Z_T(s) / Rfb, with K = PVDD / (triangle peak - valley) the PWM gain
    and Z_T(s) = 1/(s C1) + 1/(s C2) + 1/(s^2 C1 C2 Rx) the T network (an ideal OTA);
  - tau2, the integrator's time constant as the fed-back carrier sees it, is tau_a / K with
    tau_a = Rfb C1 C2 / (C1 + C2): above the zero the T network integrates as Rfb and C1 C2 / (C1 + C2) do;
  - theta, the phase of the attenuated carrier against the PWM's fundamental (eq. B.2 against eq. 7), is
    arg GH(fc) - 90 degrees.
The paper derives it for two-level modulation; Atimbre's bridge is three-level (BD), so the comparison with
the model is listed case by case, and a miss is a finding, not a failure."""

import math

import numpy as np


class Eq9Error(ValueError):
    """A parameter the closed form needs is missing or out of its range."""


def bessel_j(n, x):
    """J_n(x) for integer n >= 0, by Bessel's integral (1/pi) int_0^pi cos(n tau - x sin tau) d tau."""
    tau = np.linspace(0.0, math.pi, 4001)
    return float(np.trapezoid(np.cos(n * tau - x * np.sin(tau)), tau) / math.pi)


def loop_gain(f, p):
    """The architecture's loop L(j 2 pi f) from the model's parameters."""
    for name in ("pvdd", "r_fb", "c1", "c2", "r_x", "tri"):
        if name not in p:
            raise Eq9Error(f"no parameter {name}")
    volts = [v for _, v in p["tri"]]
    k = p["pvdd"] / (max(volts) - min(volts))
    s = 2j * math.pi * f
    z_t = 1 / (s * p["c1"]) + 1 / (s * p["c2"]) + 1 / (s * s * p["c1"] * p["c2"] * p["r_x"])
    return k * z_t / p["r_fb"], k


def thd_pct(m, f_in, fc, p, orders=20):
    """Eq. 9: THD in percent, with its phase-error and duty-cycle-error terms apart."""
    if not (0 < m < 1 and f_in > 0 and fc > 3 * f_in):
        raise Eq9Error(f"M = {m}, f_in = {f_in}, fc = {fc} are outside the closed form's range")
    gh_fc, k = loop_gain(fc, p)
    gh_3f, _ = loop_gain(3 * f_in, p)
    tau_a = p["r_fb"] * p["c1"] * p["c2"] / (p["c1"] + p["c2"])
    tau2 = tau_a / k
    x = math.pi * f_in / (8 * tau2 * fc ** 2)
    a = 2 * bessel_j(0, math.pi * m / 2) / math.pi * abs(gh_fc)
    theta = np.angle(gh_fc) - math.pi / 2
    total = 0.0
    for order in range(1, orders + 1):
        y = 2 * (-1) ** order / (order * math.pi)
        total += 2 * y * bessel_j(order, order * a * math.pi / 2) * math.cos(order * theta) \
            * bessel_j(3, order * m * math.pi / 2)
    phase = 0.5 * bessel_j(1, x * m * m / 2)
    duty = total / (m * abs(1 + gh_3f))
    return {"thd_pct": 100 * math.hypot(phase, duty), "phase_pct": 100 * abs(phase), "duty_pct": 100 * abs(duty),
            "x": x, "a": a, "gh_fc": abs(gh_fc), "gh_3f": abs(gh_3f)}
