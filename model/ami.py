import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from parsec import ParseError
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel
from pyibisami.ibis.parser import number, parse_ibis_file
from scipy.optimize import brentq
from scipy.signal import fftconvolve

from channel import generate
from gialt import measure
from gialt.prbs import prbs7
from model import link

ROOT = Path(__file__).resolve().parent.parent
IBIS_FILE = ROOT / "ibis/gialt.ibs"
SOURCE = ROOT / "ibis/gialt_tx.cpp"
MODEL_NAME = "gialt_tx"
COMPILER = "g++"
FLAGS = ("-O2", "-shared", "-fPIC", "-std=c++17")

UI = link.UI
SAMPLES_PER_UI = link.SAMPLES_PER_UI
STEP = link.STEP
UNITS = link.UNITS
PRBS7_PERIOD = link.PRBS7_PERIOD
COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}

# the analog part runs on a 10 MHz grid up to the Nyquist frequency of the sample step
FREQUENCY_STEP = 10e6

# a switching coefficient may miss its rail by this much before the tables are judged inconsistent
EDGE_END_LIMIT = 0.1
# [Pullup] must stay this small against the tail current: the edge model has one coefficient
PULLUP_LIMIT = 1e-3

# chunks of GetWave that do not divide the PRBS-7 period, so that state crosses every call
BITS_PER_CALL = 100
# Init and GetWave are the same linear filter, so their far-end waveforms differ by rounding alone
AGREEMENT_LIMIT = 1e-6


class AmiError(ValueError):
    """An IBIS file, AMI model, build or setting from which no AMI eye can be made."""


def build(folder, compiler=COMPILER, source=SOURCE, name=f"{MODEL_NAME}.so"):
    """Shared object of the transmitter, compiled into folder."""
    path = shutil.which(compiler)
    if path is None:
        raise AmiError(f"compiler {compiler} is not on PATH; the AMI model can't be built")
    source = Path(source)
    if not source.is_file():
        raise AmiError(f"no model source {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / name
    result = subprocess.run([path, *FLAGS, "-o", str(target), str(source)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise AmiError(f"{compiler} failed on {source.name} (exit {result.returncode}): {result.stderr.strip()}")
    return target


def ibis_number(text, where):
    try:
        return number.parse_strict(text)
    except ParseError:
        raise AmiError(f"{where}: {text!r} is not a number") from None


def model_section(text, name):
    """Lines of one [Model] of an IBIS file, comments cut off."""
    lines = [line.split("|", 1)[0].rstrip() for line in text.splitlines()]
    starts = [n for n, line in enumerate(lines) if re.match(rf"(?i)^\[model\]\s+{re.escape(name)}\s*$", line)]
    if len(starts) != 1:
        raise AmiError(f"the IBIS file needs one [Model] {name}, not {len(starts)}")
    end = next((n for n in range(starts[0] + 1, len(lines))
                if re.match(r"(?i)^\[(model|end)\]", lines[n].strip())), len(lines))
    return lines[starts[0] + 1:end]


def waveforms(text, name=MODEL_NAME):
    """[Rising Waveform] and [Falling Waveform] tables of a model, which pyibis-ami's parser passes over."""
    lines = model_section(text, name)
    found = []
    index = 0
    while index < len(lines):
        heading = re.match(r"(?i)^\[(rising|falling) waveform\]", lines[index].strip())
        index += 1
        if not heading:
            continue
        fixture = {}
        rows = []
        while index < len(lines) and not lines[index].strip().startswith("["):
            line = lines[index].strip()
            index += 1
            if not line:
                continue
            setting = re.match(r"^(\w+)\s*=\s*(\S+)$", line)
            if setting:
                fixture[setting.group(1).lower()] = ibis_number(setting.group(2), setting.group(1))
                continue
            fields = line.split()
            if not 2 <= len(fields) <= 4:
                raise AmiError(f"waveform row {line!r} is neither a setting nor time and voltages")
            values = [None if field.upper() == "NA" else ibis_number(field, "waveform row") for field in fields]
            rows.append(values + [None] * (4 - len(values)))
        found.append(waveform(heading.group(1).lower(), fixture, rows))
    for direction in ("rising", "falling"):
        if not any(table["direction"] == direction for table in found):
            raise AmiError(f"[Model] {name} has no [{direction.capitalize()} Waveform]")
    return found


def corner_capacitance(text, column, name=MODEL_NAME):
    """C_comp of a column from [C Comp Corner], whose columns follow the corners, or None without it.

    C_comp's own min and max columns hold the smallest and largest value, which need not be the
    slow and fast corners' own.
    """
    lines = model_section(text, name)
    starts = [n for n, line in enumerate(lines) if re.match(r"(?i)^\[c comp corner\]", line.strip())]
    if not starts:
        return None
    parts = {}
    for line in lines[starts[0] + 1:]:
        if line.strip().startswith("["):
            break
        fields = line.split()
        if fields and re.match(r"(?i)^c_comp(_\w+)?$", fields[0]):
            values = [None if field.upper() == "NA" else ibis_number(field, fields[0]) for field in fields[1:]]
            if not values or values[0] is None:
                raise AmiError(f"[C Comp Corner] {fields[0]} has no typical value")
            parts[fields[0].lower()] = corner_value(values, column, fields[0])
    if not parts:
        raise AmiError("[C Comp Corner] gives no C_comp")
    # C_comp alone, or the split parts, which are in parallel
    return parts["c_comp"] if "c_comp" in parts else sum(parts.values())


def waveform(direction, fixture, rows):
    for unsupported in ("l_fixture", "r_dut", "l_dut", "c_dut"):
        if fixture.get(unsupported, 0.0):
            raise AmiError(f"{direction} waveform: {unsupported} is not modelled; the fixture must be R and C alone")
    if "r_fixture" not in fixture or "v_fixture" not in fixture or not fixture["r_fixture"] > 0:
        raise AmiError(f"{direction} waveform needs a positive R_fixture and a V_fixture")
    if len(rows) < 2 or any(row[0] is None or row[1] is None for row in rows):
        raise AmiError(f"{direction} waveform needs two rows or more, each with a time and a typical voltage")
    table = np.array([[np.nan if value is None else value for value in row] for row in rows])
    if np.any(np.diff(table[:, 0]) <= 0):
        raise AmiError(f"{direction} waveform: time does not increase")
    for column in (2, 3):
        table[:, column] = np.where(np.isnan(table[:, column]), table[:, 1], table[:, column])
    return {"direction": direction,
            "r_fixture": fixture["r_fixture"],
            "c_fixture": fixture.get("c_fixture", 0.0),
            "v_fixture": {"typ": fixture["v_fixture"],
                          "min": fixture.get("v_fixture_min", fixture["v_fixture"]),
                          "max": fixture.get("v_fixture_max", fixture["v_fixture"])},
            "time": table[:, 0],
            "volts": {"typ": table[:, 1], "min": table[:, 2], "max": table[:, 3]}}


def corner_value(values, column, what):
    if values is None:
        raise AmiError(f"the model gives no {what}")
    values = list(values) if isinstance(values, (list, tuple)) else [values]
    position = {"typ": 0, "min": 1, "max": 2}[column]
    return float(values[position] if position < len(values) and values[position] is not None else values[0])


def pin_current(curve, column, reference):
    """Current into the pin (A) against pin voltage (V) for an I-V table with its reference rail."""
    volts = reference - curve.v if curve.vdd_relative else curve.v + reference
    current = curve.current(column)
    order = np.argsort(volts, kind="stable")
    return lambda v: np.interp(v, volts[order], current[order])


def analog(path, column, name=MODEL_NAME):
    """Analog transmitter of one IBIS column, as a differential Norton source.

    Each pin draws I(V, t) = clamps(V) + k(t) pulldown(V), k = 0 high and 1 low. The pair is
    linearised at the common mode where clamps(V) + pulldown(V) / 2 = 0, and the switching
    coefficient k(t) of each edge is solved from the V-t waveforms into their fixtures.
    """
    path = Path(path)
    if column not in ("typ", "min", "max"):
        raise AmiError(f"IBIS column must be typ, min or max, not {column!r}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AmiError(f"{path}: cannot read: {error}") from None
    status, parsed = parse_ibis_file(text)
    if status != "Success!" or name not in parsed.get("models", {}):
        raise AmiError(f"{path}: no [Model] {name} read: {status}")
    model = parsed["models"][name]
    for component in parsed["components"].values():
        package = component._pkg
        if any(corner_value(package.get(key, [0.0]), column, key) for key in ("r_pkg", "l_pkg", "c_pkg")):
            raise AmiError(f"{path}: package parasitics are not modelled; the pins must be the die pads")

    vdd = corner_value(model.vrange, column, "[Voltage Range]")
    capacitance = corner_capacitance(text, column, name)
    if capacitance is None:
        capacitance = corner_value(model.ccomp, column, "C_comp")
    curves = model.iv_data.curves if model.iv_data else {}
    if "pulldown" not in curves or not {"power_clamp", "gnd_clamp"} & set(curves):
        raise AmiError(f"{path}: [Model] {name} needs [Pulldown] and a clamp table")

    # tables referenced to the column's own rail, which pyibis-ami keeps at typ alone
    references = {keyword: vdd if curves[keyword].vdd_relative else 0.0 for keyword in curves}
    for keyword, given in model.iv_data.refs.given.items():
        references[keyword] = given
    table = {keyword: pin_current(curve, column, references[keyword]) for keyword, curve in curves.items()}
    zero = lambda v: 0.0 * np.asarray(v, dtype=float)
    clamps = lambda v: table.get("power_clamp", zero)(v) + table.get("gnd_clamp", zero)(v)
    pulldown = table["pulldown"]
    pullup = table.get("pullup", zero)

    middle = lambda v: clamps(v) + pulldown(v) / 2
    try:
        operating = brentq(middle, 0.0, vdd, xtol=1e-9)
    except ValueError:
        raise AmiError(f"{path}: clamps + pulldown / 2 does not cross zero between 0 V and the rail") from None
    delta = 1e-3
    conductance = float((middle(operating + delta) - middle(operating - delta)) / (2 * delta))
    tail = float(pulldown(operating))
    if not tail > 0 or not conductance > 0:
        raise AmiError(f"{path}: at {operating:.3f} V the pulldown gives {tail:.3g} A and the pin "
                       f"{conductance:.3g} S; both must be positive")
    if np.max(np.abs(pullup(np.linspace(0.0, vdd, 71)))) > PULLUP_LIMIT * tail:
        raise AmiError(f"{path}: [Pullup] must be zero for a current-mode driver")

    edges = {"rising": [], "falling": []}
    for record in waveforms(text, name):
        edges[record["direction"]].append(coefficient(record, column, clamps, pulldown, capacitance))
    falling = mean_edge(edges["falling"])
    rising = mean_edge(edges["rising"])
    span = max(len(falling), len(rising))
    falling = np.pad(falling, (0, span - len(falling)), mode="edge")
    rising = np.pad(rising, (0, span - len(rising)), mode="edge")

    # data 0 to 1: p rises while n falls, and the Norton current p less n is tail (k_n - k_p)
    norton_step = tail * (falling - rising)
    dll, ami = executable(model)
    return {"column": column, "vdd": vdd, "operating_v": float(operating), "conductance_s": conductance,
            "capacitance_f": capacitance, "tail_a": tail, "norton_step_a": norton_step,
            "dll": dll, "ami": ami}


def coefficient(record, column, clamps, pulldown, capacitance):
    """Switching coefficient k(t) on the STEP grid, normalised to its settled ends (1 to 0 rising)."""
    # every table counts from the same switching instant at 0 s
    time = record["time"]
    grid = np.arange(int(np.floor(time[-1] / STEP)) + 1) * STEP
    volts = np.interp(grid, time, record["volts"][column])
    slope = np.gradient(volts, STEP)
    fixture = (record["v_fixture"][column] - volts) / record["r_fixture"] - record["c_fixture"] * slope
    sink = pulldown(volts)
    if np.min(sink) <= 0:
        raise AmiError(f"{record['direction']} waveform reaches a pin voltage where the pulldown sinks nothing")
    k = (fixture - clamps(volts) - capacitance * slope) / sink

    start, end = (1.0, 0.0) if record["direction"] == "rising" else (0.0, 1.0)
    if abs(k[0] - start) > EDGE_END_LIMIT or abs(k[-1] - end) > EDGE_END_LIMIT:
        raise AmiError(f"{record['direction']} waveform into {record['v_fixture'][column]:g} V gives a switching "
                       f"coefficient from {k[0]:.3f} to {k[-1]:.3f}, not {start:g} to {end:g}; "
                       "the V-I and V-t tables disagree")
    return start + (k - k[0]) * (end - start) / (k[-1] - k[0])


def mean_edge(edges):
    span = max(len(edge) for edge in edges)
    return np.mean([np.pad(edge, (0, span - len(edge)), mode="edge") for edge in edges], axis=0)


def executable(model):
    files = [entry for entry in model.ami_executables if entry.os == "linux" and entry.bits == "64"]
    if not files:
        raise AmiError(f"[Algorithmic Model] of {MODEL_NAME} has no Linux 64-bit Executable")
    return files[0].dll, files[0].ami


def frequency_grid():
    count = int(round(1 / (FREQUENCY_STEP * STEP)))
    return FREQUENCY_STEP * np.arange(1, count // 2 + 1)


def analog_impulse(driver, length=1.0, s=None, receiver=(link.R_FAR, link.C_FAR)):
    """Impulse response (V/s) of the analog channel at the far end, for a unit step of the AMI stimulus.

    The stimulus steps from -0.5 to +0.5 where the driver's Norton current steps from -tail to
    +tail. s replaces the line by a 4-port S on frequency_grid() with no delay taken out.
    """
    frequency = frequency_grid()
    if s is None:
        s = link.channel_s(length, frequency)
        delay = generate.pure_delay(length)
    else:
        delay = 0.0
    admittance = (driver["conductance_s"] + 2j * np.pi * frequency * driver["capacitance_f"]) / 2
    response = link.transimpedance(frequency, link.mixed_mode(s), admittance, receiver)
    current_slope = np.diff(driver["norton_step_a"], prepend=driver["norton_step_a"][0]) / STEP
    return link.apply(current_slope, frequency, response, delay)


def pulse(impulse):
    """Response (V) to one bit of the full swing, from an impulse response in V/s."""
    step = np.cumsum(np.concatenate((impulse, np.zeros(SAMPLES_PER_UI)))) * STEP
    return step - np.concatenate((np.zeros(SAMPLES_PER_UI), step[:-SAMPLES_PER_UI]))


def configurator(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AmiError(f"{path}: cannot read: {error}") from None
    try:
        return AMIParamConfigurator(text)
    except (RuntimeError, ValueError) as error:
        raise AmiError(f"{path}: {error}") from None


def initialise(library, ami_file, impulse, pre, post):
    """AMIModel after AMI_Init on an impulse response (V/s); a refused setting raises with the model's message."""
    settings = configurator(ami_file)
    params = settings.input_ami_params | {"tx_pre": pre, "tx_main": UNITS - pre - post, "tx_post": post}
    init = settings.get_init(UI, STEP, np.asarray(impulse, dtype=float), ami_params=params)
    try:
        model = AMIModel(str(library))
    except OSError as error:
        raise AmiError(f"{library}: cannot load: {error}") from None
    model.initialize(init)
    message = (model.msg or b"").decode(errors="replace")
    expected = f"{MODEL_NAME} taps pre {pre} main {UNITS - pre - post} post {post}"
    if message != expected:
        raise AmiError(f"AMI_Init did not take pre {pre} post {post}: {message or 'no message'}")
    return model


def corner_eye(corner, pre, post, folder, ibis=None, length=1.0, s=None,
               receiver=(link.R_FAR, link.C_FAR), bits_per_call=BITS_PER_CALL):
    """AMI eye at the far end for one corner's IBIS column and the given taps.

    Init filters the analog impulse response and GetWave the PRBS-7 stimulus of ±0.5, which is then
    convolved with the same analog response. Both far-end waveforms are measured as prbs_eye does;
    the GetWave eye is the figure, and the two must agree.
    """
    if corner not in COLUMNS:
        raise AmiError(f"unknown corner {corner!r}; use tt, ss or ff")
    folder = Path(folder)
    driver = analog(IBIS_FILE if ibis is None else ibis, COLUMNS[corner])
    library = build(folder, name=driver["dll"])
    impulse = analog_impulse(driver, length, s, receiver)

    # room for the post tap's last two UI, which Init would otherwise cut off the row
    padded = np.concatenate((impulse, np.zeros(2 * SAMPLES_PER_UI)))
    # the parameter file is the one beside the model's source, under the name that the IBIS file gives
    model = initialise(library, SOURCE.parent / driver["ami"], padded, pre, post)

    bits = prbs7(PRBS7_PERIOD)

    # Init
    shaped_impulse = np.array(model.initOut[:len(padded)])
    init_pulse = pulse(shaped_impulse)
    init_eye = link.prbs_eye(init_pulse, bits)
    init_wave, _ = link.pattern_wave(link.pulse_pair(init_pulse), bits)

    # GetWave, with periods enough that the window sees no start-up
    settle = int(np.ceil((len(impulse) / SAMPLES_PER_UI + 2) / PRBS7_PERIOD))
    periods = settle + 3
    sent = np.tile(bits, periods)
    stimulus = np.repeat(sent - 0.5, SAMPLES_PER_UI)
    shaped, _, _ = model.getWave(stimulus, bits_per_call=bits_per_call)
    far = fftconvolve(shaped, impulse)[:len(stimulus)] * STEP

    first = settle * PRBS7_PERIOD
    count = 2 * PRBS7_PERIOD
    window = far[first * SAMPLES_PER_UI:(first + count) * SAMPLES_PER_UI]
    difference = float(np.max(np.abs(window - init_wave)))
    if difference > AGREEMENT_LIMIT:
        raise AmiError(f"Init and GetWave far-end waveforms differ by {difference * 1e3:.3g} mV")

    t = np.arange(len(far)) * STEP
    begin = (first * SAMPLES_PER_UI + link.cursor_index(link.pulse_pair(init_pulse)) - SAMPLES_PER_UI // 2) * STEP
    found = measure.eye(t, far, UI, begin, count, sent[first:first + count])
    return {"eye_height_mvppd": 1e3 * found["height"],
            "eye_width_ui": found["width_ui"],
            "init_eye_height_mvppd": 1e3 * init_eye["height"],
            "init_eye_width_ui": init_eye["width_ui"],
            "init_getwave_difference_mv": 1e3 * difference,
            "operating_v": driver["operating_v"],
            "tail_ma": 1e3 * driver["tail_a"],
            "pulse": init_pulse}
