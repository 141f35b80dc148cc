import copy
import os
import re
import sys
import tempfile
import warnings

# one BLAS thread keeps the fit the same from run to run on one host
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

# the line is lossless at dc to a wave that drives every port alike, so its largest
# singular value is 1 there and a fit pinned to it sits on the passivity edge, where
# BLAS rounding decides. the fit is scaled down by the margin, and a view is passive
# only with half of it to spare.
PASSIVITY_MARGIN = 1e-6
FIT_TOLERANCE = 1e-5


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
    # passivity warning of vector_fit comes before that and judge takes its place.
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", message="The fitted network is passive")
        fitter.vector_fit(n_poles_real=POLES_REAL, n_poles_cmplx=POLES_COMPLEX, init_pole_spacing="lin",
                          fit_constant=True, fit_proportional=False, enforce_dc=False)
    fitter.constant_coeff = fitter.constant_coeff + (s[0] - model_response(fitter, f[:1])[0]).real.ravel()
    scale(fitter, min(1.0, (1 - PASSIVITY_MARGIN) / largest_singular_value(fitter)))
    return fitter, *judge(fitter, f, s)


def scale(fitter, factor):
    fitter.residues = fitter.residues * factor
    fitter.constant_coeff = fitter.constant_coeff * factor


def largest_singular_value(fitter):
    wide = np.concatenate([np.linspace(0, 400e9, 40001), np.logspace(np.log10(4e11), 14, 500)])
    return np.linalg.svd(model_response(fitter, wide), compute_uv=False).max()


def judge(fitter, f, s):
    """Largest error on s and largest singular value of a rational model; raises where it fails."""
    if np.any(fitter.poles.real >= 0):
        raise RuntimeError("vector fit has an unstable pole")
    error = np.abs(model_response(fitter, f) - s).max()
    if error > FIT_TOLERANCE:
        raise RuntimeError(f"vector fit is {error:.2e} off the line on S, over {FIT_TOLERANCE}")

    # half the margin must survive the rounding of a written view
    ceiling = 1 - PASSIVITY_MARGIN / 2
    largest = largest_singular_value(fitter)
    if largest > ceiling:
        raise RuntimeError(f"vector fit has a singular value of {largest:.12f}, over {ceiling}")
    raised = copy.copy(fitter)
    scale(raised, 1 / ceiling)
    if len(raised.passivity_test()) > 0:
        raise RuntimeError(f"vector fit is not passive with a margin of {PASSIVITY_MARGIN / 2}")
    return error, largest


def model_order(fitter):
    return int(np.sum(np.where(fitter.poles.imag == 0, 1, 2)))


def number(value):
    return f"{value:.8g}"


def netlist_text(name, fitter, delay, summary):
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
    return "\n".join(lines) + "\n"


ELEMENT = re.compile(r"^(?P<name>[A-Za-z]\w*) (?:\S+ ){2,4}(?P<value>\S+)(?: td=(?P<delay>\S+) rel=10)?$")


def read_netlist(path):
    """The rational model and the pure delay that a written view holds, read back from its elements."""
    values = {}
    delays = []
    for line in Path(path).read_text().splitlines():
        if line.startswith(("*", ".subckt", ".ends")):
            continue
        match = ELEMENT.match(line)
        if not match:
            raise ValueError(f"{path}: unread line: {line}")
        try:
            if match["delay"] is not None:
                delays.append(float(match["delay"]))
            else:
                values[match["name"]] = float(match["value"])
        except ValueError:
            raise ValueError(f"{path}: unread value in line: {line}") from None
    if len(delays) != 2 or delays[0] != delays[1]:
        raise ValueError(f"{path}: the two lines of the pure delay are missing or differ")

    # port networks and state gains as written, and every port's states as the first port's
    g0 = STATE_CONDUCTANCE
    root = np.sqrt(Z_REFERENCE)
    constants = {"Rport": Z_REFERENCE, "Gwave": 1 / (2 * root), "Fwave": root / 2, "Rwave": 1,
                 "Rx": 1 / g0, "Gx": g0, "Gu": g0}
    twins = {"Cw": ("Cu", 1), "Rw": ("Ru", 1), "Gwu": ("Guw", -1)}
    for name, value in values.items():
        parts = re.fullmatch(r"([A-Z][a-z]*)(\d+)(?:_([1-4]))?(?:_[xuw]\d+)?", name)
        if not parts:
            raise ValueError(f"{path}: unread element name {name}")
        kind, k, port = parts.groups()
        expected = None
        if kind in constants:
            expected = float(number(constants[kind]))
        elif kind in twins and port:
            twin, sign = twins[kind]
            expected = sign * values.get(f"{twin}{k}_{port}", np.nan)
        if port and port != "1" and kind in ("Cx", "Cu", "Ru", "Guw") + tuple(twins):
            expected = values.get(f"{kind}{k}_1", np.nan)
        if expected is not None and value != expected:
            raise ValueError(f"{path}: {name} is {value} where the generator writes {expected}")

    # pole states of the first port: real x<k>, complex u<k> and w<k>
    poles = []
    for k in range(1, 1 + sum(1 for name in values if re.fullmatch(r"C[xu]\d+_1", name))):
        if f"Cx{k}_1" in values:
            poles.append(complex(-g0 / values[f"Cx{k}_1"], 0.0))
        elif f"Cu{k}_1" in values:
            capacitance = values[f"Cu{k}_1"]
            poles.append(complex(-1 / (capacitance * values[f"Ru{k}_1"]), -values[f"Guw{k}_1"] / capacitance))
        else:
            raise ValueError(f"{path}: pole {k} has no state")
    if not poles:
        raise ValueError(f"{path}: no pole states")

    gain = 2 / np.sqrt(Z_REFERENCE)
    residues = np.zeros((16, len(poles)), dtype=complex)
    constant = np.zeros(16)
    for i in range(1, 5):
        for j in range(1, 5):
            index = (i - 1) * 4 + (j - 1)
            constant[index] = values.get(f"Gd{i}_{j}", 0.0) / gain
            for k, pole in enumerate(poles, 1):
                size = abs(pole)
                try:
                    if pole.imag == 0:
                        residues[index, k - 1] = values[f"Gb{i}_{j}_x{k}"] * size / gain
                    else:
                        residues[index, k - 1] = complex(values[f"Gb{i}_{j}_u{k}"],
                                                         -values[f"Gb{i}_{j}_w{k}"]) * size / (2 * gain)
                except KeyError as missing:
                    raise ValueError(f"{path}: element {missing} is missing") from None

    fitter = VectorFitting(None)
    fitter.poles = np.array(poles)
    fitter.residues = residues
    fitter.constant_coeff = constant
    fitter.proportional_coeff = np.zeros(16)
    return fitter, delays[0]


def touchstone_text(f, s, summary):
    """Single-ended 4-port S of a line in 50 ohm, real and imaginary parts, in the port order of s_parameters."""
    network = Network(frequency=Frequency.from_f(f[::TOUCHSTONE_STRIDE], unit="hz"), s=s[::TOUCHSTONE_STRIDE],
                      z0=Z_REFERENCE)
    network.comments = "\n".join([
        " generated by channel/generate.py from the channel model, do not edit by hand",
        *(f" {text}" for text in summary),
        " ports: 1 near end p, 2 near end n, 3 far end p, 4 far end n, 50 ohm each",
        " differential Sdd21 = (S31 - S32 - S41 + S42) / 2",
    ])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "line.s4p"
        network.write_touchstone(str(path), skrf_comment=False, form="ri", format_spec_A=TOUCHSTONE_FORMAT,
                                 format_spec_B=TOUCHSTONE_FORMAT, format_spec_freq="{:.0f}")
        return path.read_text()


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


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def last_place(token):
    mantissa, _, exponent = token.lower().partition("e")
    return 10.0 ** (int(exponent or 0) - len(mantissa.partition(".")[2]))


def text_differences(committed, fresh, masked=False):
    """Lines where a committed text departs from a fresh one.

    Words and integers must be equal. A decimal number may differ by one unit in its
    last printed digit, which is where another host's rounding shows, or not at all
    where masked.
    """
    committed_lines = committed.splitlines()
    fresh_lines = fresh.splitlines()
    if len(committed_lines) != len(fresh_lines):
        return [f"{len(committed_lines)} lines where the generator writes {len(fresh_lines)}"]
    differences = []
    for number, (old, new) in enumerate(zip(committed_lines, fresh_lines), 1):
        old_tokens = re.split(r"(\s+|[=,;:()])", old)
        new_tokens = re.split(r"(\s+|[=,;:()])", new)
        same = len(old_tokens) == len(new_tokens)
        for a, b in zip(old_tokens, new_tokens) if same else ():
            if a == b:
                continue
            if NUMBER.fullmatch(a) and NUMBER.fullmatch(b) and re.search(r"[.eE]", a + b):
                if masked or abs(float(a) - float(b)) <= max(last_place(a), last_place(b)) * (1 + 1e-9):
                    continue
            same = False
            break
        if not same:
            differences.append(f"line {number}: {old!r} where the generator writes {new!r}")
    return differences


def text_failures(path, fresh, masked=False):
    """Failures of a committed text file against the text that its generator writes now."""
    if not path.is_file():
        return [f"{path.name}: missing"]
    return [f"{path.name}: {difference}" for difference in text_differences(path.read_text(), fresh, masked)[:5]]


def build():
    """Every channel view as text, with the line and pure delay that each SPICE view must hold."""
    f = frequency_grid()
    rs, long_length = line_model()
    z_odd, z_even = modal_impedances()
    print(f"line: Z odd {z_odd:.2f} ohm, Z even {z_even:.2f} ohm, eps_r {EPSILON_R} and tan delta {TAN_DELTA} "
          f"at 8 GHz, Rdc {R_DC} ohm/m, Rs {rs:.5e} ohm/(m sqrt(Hz))")

    texts, lines, curves = {}, {}, []
    for name, label, length in (("channel_1m", "1 m", 1.0), ("channel_18db", f"{long_length:.3f} m", long_length)):
        full = s_parameters(f, length, rs)
        delay = pure_delay(length)
        line = s_parameters(f, length, rs, delay)
        fitter, error, largest = fit(f, line)
        loss = loss_db_from(f, full, F_LOSS)
        summary = [
            f"{length:.4f} m of coupled flex, Sdd21 -{loss:.2f} dB at 8 GHz, pure delay {delay * 1e9:.4f} ns",
            f"vector fit of order {model_order(fitter)} per port, largest error {error:.1e} on S, "
            f"largest singular value {largest:.9f}",
        ]
        texts[f"{name}.sp"] = netlist_text(name, fitter, delay, summary)
        lines[f"{name}.sp"] = (line, delay)
        if name == "channel_1m":
            texts[f"{name}.s4p"] = touchstone_text(f, full, summary[:1])
        curves.append((label, full))
        print(f"{name}: {summary[0]}, {summary[1]}")
    return f, texts, lines, curves


def check(f, texts, lines, folder=HERE):
    """Failures of the committed views against fresh ones; nothing is written.

    A vector fit differs from host to host in its poles, so a SPICE view is held to
    the fresh one in its elements and nodes, and by the model that it holds, read
    back, to the line and to the passivity margin.
    """
    failures = []
    for file, text in texts.items():
        path = Path(folder) / file
        failures += text_failures(path, text, masked=file.endswith(".sp"))
        if not file.endswith(".sp") or not path.is_file():
            continue
        line, delay = lines[file]
        try:
            model, written_delay = read_netlist(path)
            error, largest = judge(model, f, line)
        except (ValueError, RuntimeError) as failure:
            failures.append(f"{file}: {failure}")
            continue
        if abs(written_delay / delay - 1) > 1e-7:
            failures.append(f"{file}: pure delay {written_delay} s where the line has {delay} s")
        print(f"{file} as committed: largest error {error:.1e} on S, largest singular value {largest:.9f}")
    return failures


def report(failures, held, broken):
    for failure in failures:
        print(failure, file=sys.stderr)
    if failures:
        raise SystemExit(broken)
    print(held)


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--check"]):
        raise SystemExit("usage: channel/generate.py [--check]")
    f, texts, lines, curves = build()

    if arguments:
        report(check(f, texts, lines), "the committed channel views hold the channel model",
               "the committed channel views do not hold the channel model")
        return

    for file, text in texts.items():
        (HERE / file).write_text(text)
    plot(ROOT / "doc" / "img" / "channel_loss.png", f, curves)


if __name__ == "__main__":
    main()
