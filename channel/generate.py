import os
import warnings

# one BLAS thread keeps the fit, and so the committed netlists, identical on every run
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["MKL_NUM_THREADS"] = "1"

from pathlib import Path

import numpy as np
from scipy.optimize import brentq
from skrf import Frequency, Network
from skrf.vectorFitting import VectorFitting

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent

C0 = 299792458.0
Z_REFERENCE = 50.0

# coupled flex line, per conductor and metre
Z_ODD = 50.0
COUPLING = 0.05
EPSILON_R = 3.3
TAN_DELTA = 0.004
R_DC = 10.0
DEBYE_LOW = 1e4
DEBYE_HIGH = 1e12

F_LOSS = 8e9
LOSS_SHORT_DB = 14.0
LOSS_LONG_DB = 18.0
F_STEP = 10e6
F_MAX = 40e9

# the Touchstone view takes every second point of the grid and five digits, to stay under 1 MB
TOUCHSTONE_STRIDE = 2
TOUCHSTONE_FORMAT = "{:.5e}"

POLES_REAL = 2
POLES_COMPLEX = 12
STATE_CONDUCTANCE = 1e-3


def frequency_grid():
    return np.arange(round(F_MAX / F_STEP) + 1) * F_STEP


def permittivity(f):
    """Wideband Debye permittivity, EPSILON_R * (1 - j TAN_DELTA) at F_LOSS.

    A constant loss tangent with a constant capacitance is not causal, so the
    capacitance carries the matching dispersion and the loss tangent stays flat
    within a few percent over the whole grid.
    """
    shape = lambda x: np.log((DEBYE_HIGH + 1j * x) / (DEBYE_LOW + 1j * x))
    slope = -EPSILON_R * TAN_DELTA / shape(F_LOSS).imag
    epsilon_inf = EPSILON_R - slope * shape(F_LOSS).real
    return epsilon_inf + slope * shape(np.asarray(f, dtype=float)), epsilon_inf


def inductance_capacitance():
    """Per-metre L and Maxwell C matrices of the symmetric pair in a homogeneous dielectric."""
    velocity = C0 / np.sqrt(EPSILON_R)
    l_self = Z_ODD / velocity / (1 - COUPLING)
    c_self = 1 / (Z_ODD * velocity) / (1 + COUPLING)
    inductance = l_self * np.array([[1, COUPLING], [COUPLING, 1]])
    capacitance = c_self * np.array([[1, -COUPLING], [-COUPLING, 1]])
    return inductance, capacitance


def modal_impedances():
    inductance, capacitance = inductance_capacitance()
    odd = np.sqrt((inductance[0, 0] - inductance[0, 1]) / (capacitance[0, 0] - capacitance[0, 1]))
    even = np.sqrt((inductance[0, 0] + inductance[0, 1]) / (capacitance[0, 0] + capacitance[0, 1]))
    return odd, even


def pure_delay(length):
    """Delay of the line at infinite frequency, the front of its impulse response."""
    inductance, capacitance = inductance_capacitance()
    _, epsilon_inf = permittivity(F_LOSS)
    odd = (inductance[0, 0] - inductance[0, 1]) * (capacitance[0, 0] - capacitance[0, 1])
    return length * np.sqrt(odd * epsilon_inf / EPSILON_R)


def modal_line(f, length, rs, sign, delay=0.0):
    """S11 and S21 of one mode (sign +1 even, -1 odd) in 50 ohm per modal conductor."""
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * f
    inductance, capacitance = inductance_capacitance()
    epsilon, _ = permittivity(f)

    # skin effect with its internal inductance, dielectric loss in the complex permittivity
    skin = rs * np.sqrt(f)
    z_series = R_DC + skin + 1j * skin + 1j * w * (inductance[0, 0] + sign * inductance[0, 1])
    y_shunt = 1j * w * (capacitance[0, 0] + sign * capacitance[0, 1]) * epsilon / EPSILON_R

    # take the pure delay out of the propagation and keep the characteristic
    # impedance. reflections off that impedance then return without the round
    # trip, which only shows where it is off 50 ohm: below about 200 MHz and in
    # the even mode.
    gamma = np.sqrt(z_series * y_shunt)
    theta = gamma * length - 1j * w * delay
    ratio = np.ones_like(theta)
    moving = np.abs(gamma) > 0
    ratio[moving] = theta[moving] / (gamma[moving] * length)
    z_series = z_series * ratio
    y_shunt = y_shunt * ratio

    small = np.abs(theta) < 1e-6
    sinhc = np.where(small, 1 + theta**2 / 6, np.sinh(theta) / np.where(small, 1, theta))
    a = np.cosh(theta)
    b = z_series * length * sinhc
    c = y_shunt * length * sinhc
    denominator = 2 * a + b / Z_REFERENCE + c * Z_REFERENCE
    return (b / Z_REFERENCE - c * Z_REFERENCE) / denominator, 2 / denominator


def s_parameters(f, length, rs, delay=0.0):
    """Single-ended 4-port S: ports 1, 2 near-end p, n and 3, 4 far-end p, n."""
    even_11, even_21 = modal_line(f, length, rs, +1, delay)
    odd_11, odd_21 = modal_line(f, length, rs, -1, delay)

    def block(even, odd):
        return 0.5 * np.moveaxis(np.array([[even + odd, even - odd], [even - odd, even + odd]]), -1, 0)

    s = np.zeros((len(np.atleast_1d(f)), 4, 4), dtype=complex)
    s[:, :2, :2] = s[:, 2:, 2:] = block(even_11, odd_11)
    s[:, 2:, :2] = s[:, :2, 2:] = block(even_21, odd_21)
    return s


def sdd21(s):
    return (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1]) / 2


def loss_db(length, rs, f=F_LOSS):
    return -20 * np.log10(np.abs(sdd21(s_parameters(np.array([f]), length, rs))[0]))


def line_model():
    """Skin coefficient for 14 dB in 1 m, and the length of the same line that loses 18 dB."""
    rs = brentq(lambda x: loss_db(1.0, x) - LOSS_SHORT_DB, 1e-6, 1e-2, xtol=1e-15)
    long_length = brentq(lambda x: loss_db(x, rs) - LOSS_LONG_DB, 1.0, 3.0, xtol=1e-12)
    return rs, long_length


def model_response(fitter, f):
    response = np.zeros((len(f), 4, 4), dtype=complex)
    for i in range(4):
        for j in range(4):
            response[:, i, j] = fitter.get_model_response(i, j, f)
    return response


def fit(f, s):
    pick = (f <= 200e6) | (np.arange(len(f)) % 5 == 0)
    network = Network(frequency=Frequency.from_f(f[pick], unit="hz"), s=s[pick], z0=Z_REFERENCE)
    fitter = VectorFitting(network)

    # enforce_dc of this scikit-rf release leaves errors near 1e-2 on this data,
    # so the dc point is pinned afterwards through the constant term. the
    # passivity warning of vector_fit comes before that and the checks below
    # take its place.
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", message="The fitted network is passive")
        fitter.vector_fit(n_poles_real=POLES_REAL, n_poles_cmplx=POLES_COMPLEX, init_pole_spacing="lin",
                          fit_constant=True, fit_proportional=False, enforce_dc=False)
    fitter.constant_coeff = fitter.constant_coeff + (s[0] - model_response(fitter, f[:1])[0]).real.ravel()

    # stability and passivity
    if np.any(fitter.poles.real >= 0):
        raise RuntimeError("vector fit has an unstable pole")
    if len(fitter.passivity_test()) > 0:
        raise RuntimeError("vector fit is not passive")
    wide = np.concatenate([np.linspace(0, 400e9, 40001), np.logspace(np.log10(4e11), 14, 500)])
    largest = np.linalg.svd(model_response(fitter, wide), compute_uv=False).max()
    if largest > 1 + 1e-9:
        raise RuntimeError(f"vector fit has a singular value of {largest}")

    error = np.abs(model_response(fitter, f) - s).max()
    return fitter, error, largest


def model_order(fitter):
    return int(np.sum(np.where(fitter.poles.imag == 0, 1, 2)))


def number(value):
    return f"{value:.8g}"


def write_netlist(path, name, fitter, delay, summary):
    g0 = STATE_CONDUCTANCE
    root = np.sqrt(Z_REFERENCE)
    ports = ["in_p", "in_n", "line_p", "line_n"]
    lines = ["* generated by channel/generate.py from the channel model, do not edit by hand"]
    lines += [f"* {text}" for text in summary]
    lines.append(f".subckt {name} in_p in_n out_p out_n")

    # port networks and incident waves
    lines.append("* port networks, node a<k> holds the incident wave of port k")
    for k, node in enumerate(ports, 1):
        lines.append(f"Vport{k} {node} s{k} 0")
        lines.append(f"Rport{k} s{k} 0 {number(Z_REFERENCE)}")
        lines.append(f"Gwave{k} 0 a{k} {node} 0 {number(1 / (2 * root))}")
        lines.append(f"Fwave{k} 0 a{k} Vport{k} {number(root / 2)}")
        lines.append(f"Rwave{k} a{k} 0 1")

    # states, scaled so that every node sits near the size of its input wave
    lines.append("* pole states driven by each incident wave")
    for j in range(1, 5):
        for k, pole in enumerate(fitter.poles, 1):
            size = abs(pole)
            capacitance = g0 / size
            if pole.imag == 0:
                lines.append(f"Cx{k}_{j} x{k}_{j} 0 {number(capacitance)}")
                lines.append(f"Rx{k}_{j} x{k}_{j} 0 {number(1 / g0)}")
                lines.append(f"Gx{k}_{j} 0 x{k}_{j} a{j} 0 {number(g0)}")
            else:
                leak = 1 / (capacitance * -pole.real)
                turn = capacitance * pole.imag
                lines.append(f"Cu{k}_{j} u{k}_{j} 0 {number(capacitance)}")
                lines.append(f"Ru{k}_{j} u{k}_{j} 0 {number(leak)}")
                lines.append(f"Gu{k}_{j} 0 u{k}_{j} a{j} 0 {number(g0)}")
                lines.append(f"Guw{k}_{j} 0 u{k}_{j} w{k}_{j} 0 {number(-turn)}")
                lines.append(f"Cw{k}_{j} w{k}_{j} 0 {number(capacitance)}")
                lines.append(f"Rw{k}_{j} w{k}_{j} 0 {number(leak)}")
                lines.append(f"Gwu{k}_{j} 0 w{k}_{j} u{k}_{j} 0 {number(turn)}")

    # reflected waves
    lines.append("* reflected waves injected at each port")
    for i in range(1, 5):
        for j in range(1, 5):
            index = (i - 1) * 4 + (j - 1)
            gain = 2 / root
            constant = fitter.constant_coeff[index]
            if constant != 0:
                lines.append(f"Gd{i}_{j} 0 s{i} a{j} 0 {number(gain * constant)}")
            for k, (pole, residue) in enumerate(zip(fitter.poles, fitter.residues[index]), 1):
                size = abs(pole)
                if pole.imag == 0:
                    lines.append(f"Gb{i}_{j}_x{k} 0 s{i} x{k}_{j} 0 {number(gain * residue.real / size)}")
                else:
                    lines.append(f"Gb{i}_{j}_u{k} 0 s{i} u{k}_{j} 0 {number(2 * gain * residue.real / size)}")
                    lines.append(f"Gb{i}_{j}_w{k} 0 s{i} w{k}_{j} 0 {number(-2 * gain * residue.imag / size)}")

    # rel=10 keeps the line from copying every breakpoint of the lane into the far end;
    # with the default the lane's step collapsed near 4.7 ns
    lines.append("* pure delay of the line")
    lines.append(f"Tline_p line_p 0 out_p 0 z0={number(Z_REFERENCE)} td={number(delay)} rel=10")
    lines.append(f"Tline_n line_n 0 out_n 0 z0={number(Z_REFERENCE)} td={number(delay)} rel=10")
    lines.append(f".ends {name}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_touchstone(path, f, s, summary):
    """Single-ended 4-port S of a line in 50 ohm, real and imaginary parts, in the port order of s_parameters."""
    network = Network(frequency=Frequency.from_f(f[::TOUCHSTONE_STRIDE], unit="hz"), s=s[::TOUCHSTONE_STRIDE],
                      z0=Z_REFERENCE)
    network.comments = "\n".join([
        " generated by channel/generate.py from the channel model, do not edit by hand",
        *(f" {text}" for text in summary),
        " ports: 1 near end p, 2 near end n, 3 far end p, 4 far end n, 50 ohm each",
        " differential Sdd21 = (S31 - S32 - S41 + S42) / 2",
    ])
    network.write_touchstone(str(path), skrf_comment=False, form="ri", format_spec_A=TOUCHSTONE_FORMAT,
                             format_spec_B=TOUCHSTONE_FORMAT, format_spec_freq="{:.0f}")


def plot(path, f, curves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for (label, s), offset in zip(curves, ((8, 6), (-58, -16))):
        axes.plot(f / 1e9, 20 * np.log10(np.abs(sdd21(s))), label=label)
        marked = -loss_db_from(f, s, F_LOSS)
        axes.plot([F_LOSS / 1e9], [marked], "o", color=axes.lines[-1].get_color())
        axes.annotate(f"{marked:.1f} dB", (F_LOSS / 1e9, marked), textcoords="offset points", xytext=offset)
    axes.set_xlim(0, F_MAX / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Sdd21 (dB)")
    axes.set_title("Sdd21 of the flex channel model, 100 ohm differential")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def loss_db_from(f, s, at):
    index = int(np.argmin(np.abs(f - at)))
    return -20 * np.log10(np.abs(sdd21(s[index:index + 1])[0]))


def main():
    f = frequency_grid()
    rs, long_length = line_model()
    z_odd, z_even = modal_impedances()
    print(f"line: Z odd {z_odd:.2f} ohm, Z even {z_even:.2f} ohm, eps_r {EPSILON_R} and tan delta {TAN_DELTA} "
          f"at 8 GHz, Rdc {R_DC} ohm/m, Rs {rs:.5e} ohm/(m sqrt(Hz))")

    curves = []
    for name, label, length in (("channel_1m", "1 m", 1.0), ("channel_18db", f"{long_length:.3f} m", long_length)):
        full = s_parameters(f, length, rs)
        delay = pure_delay(length)
        fitter, error, largest = fit(f, s_parameters(f, length, rs, delay))
        loss = loss_db_from(f, full, F_LOSS)
        summary = [
            f"{length:.4f} m of coupled flex, Sdd21 -{loss:.2f} dB at 8 GHz, pure delay {delay * 1e9:.4f} ns",
            f"vector fit of order {model_order(fitter)} per port, largest error {error:.1e} on S, "
            f"largest singular value {largest:.9f}",
        ]
        write_netlist(HERE / f"{name}.sp", name, fitter, delay, summary)
        if name == "channel_1m":
            write_touchstone(HERE / f"{name}.s4p", f, full, summary[:1])
        curves.append((label, full))
        print(f"{name}: {summary[0]}, {summary[1]}")

    plot(ROOT / "doc" / "img" / "channel_loss.png", f, curves)


if __name__ == "__main__":
    main()
