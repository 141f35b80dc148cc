from pathlib import Path

import numpy as np
from scipy.special import erfcinv

from channel import generate
from gialt import measure
from gialt.prbs import prbs7
from model import pulses

UI = 62.5e-12
SAMPLES_PER_UI = 64
STEP = UI / SAMPLES_PER_UI
PRBS7_PERIOD = 127

TAPS = ("pre", "main", "post")
UNITS = 64
TAP_LIMIT = 22

R_FAR = 100.0
C_FAR = 150e-15
Z_DIFFERENTIAL = 2 * generate.Z_REFERENCE

# far-end pulses are kept this long after the pure delay of the line
FAR_SPAN_UI = 256

NOISE_RMS = 1e-3
JITTER_RMS = 0.5e-12
TARGET_BER = 1e-12

# statistical eye: phase grid, and voltage bins a fraction of the noise
FINE_PER_UI = 256
BINS_PER_SIGMA = 8
JITTER_REACH = 8
# cursors under this fraction of the noise enter as Gaussian noise of their own variance
SMALL_CURSOR = 0.02


class LinkError(ValueError):
    """A pulse response, channel or setting from which no link figure can be made."""


def channel_length(name):
    """Length (m) of a named channel of the generator: 1m or 18db."""
    if name == "1m":
        return 1.0
    if name == "18db":
        return generate.line_model()[1]
    raise LinkError(f"unknown channel {name!r}; use 1m or 18db")


def mixed_mode(s):
    """Differential 2-port S of a symmetric single-ended 4-port (near p, n, far p, n)."""
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise LinkError("a channel must be a 4-port S-parameter array of shape (frequencies, 4, 4)")
    pairs = ((0, 1), (2, 3))
    sdd = np.empty((len(s), 2, 2), dtype=complex)
    for row, (row_p, row_n) in enumerate(pairs):
        for column, (column_p, column_n) in enumerate(pairs):
            sdd[:, row, column] = (s[:, row_p, column_p] - s[:, row_p, column_n]
                                   - s[:, row_n, column_p] + s[:, row_n, column_n]) / 2
    return sdd


def channel_s(length, frequency):
    if not length > 0:
        raise LinkError(f"channel length must be positive, not {length!r}")
    rs, _ = generate.line_model()
    return generate.s_parameters(frequency, length, rs)


def transimpedance(frequency, sdd, admittance, receiver=(R_FAR, C_FAR)):
    """Far-end differential volts per ampere of floating current at the pads.

    The driver and pads enter as their measured differential-port admittance, the receiver as a
    resistance across the pair with a capacitance on each side, so half of it across the port.
    """
    resistance, capacitance = receiver
    w = 2 * np.pi * frequency
    identity = np.eye(2)
    nodal = (identity - sdd) @ np.linalg.inv(identity + sdd) / Z_DIFFERENTIAL
    nodal[:, 0, 0] += admittance
    nodal[:, 1, 1] += 1 / resistance + 1j * w * capacitance / 2
    current = np.broadcast_to(np.array([1.0, 0.0]), (len(frequency), 2))[..., None]
    return np.linalg.solve(nodal, current)[:, 1, 0]


def check_pulse(pulse, what="pulse"):
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim != 1 or pulse.size < SAMPLES_PER_UI:
        raise LinkError(f"{what} must be a 1-D waveform of one UI or more")
    if not np.all(np.isfinite(pulse)):
        raise LinkError(f"{what} holds a value that is not finite")
    return pulse


def apply(current, frequency, response, delay):
    """Time response (V) on the STEP grid to a Norton current pulse through a transimpedance.

    Norton currents are p less n, twice the floating current of the port. The result starts
    `delay` seconds after the current's first sample, rounded down to the grid.
    """
    current = check_pulse(current, "Norton current")
    spacing = frequency[1] - frequency[0]
    if not np.allclose(np.diff(frequency), spacing) or abs(frequency[0] - spacing) > 1e-6 * spacing:
        raise LinkError("frequencies must run on an even grid from one step")
    count = int(round(1 / (spacing * STEP)))
    shift = int(delay // STEP)
    if count < len(current) + shift + FAR_SPAN_UI * SAMPLES_PER_UI:
        raise LinkError("frequency step too coarse for the pulse and the channel's delay")
    spectrum = np.fft.rfft(current, count)
    output = np.zeros_like(spectrum)
    limit = len(frequency) + 1
    transfer = np.concatenate(([response[0].real], response))
    output[:limit] = spectrum[:limit] * transfer / 2
    wave = np.fft.irfft(output, count)
    return wave[shift:shift + len(current) + FAR_SPAN_UI * SAMPLES_PER_UI]


def far_end(record, length=1.0, s=None, receiver=(R_FAR, C_FAR)):
    """Far-end differential pulse of each tap through the line, from a pulses.measure record.

    s replaces the line by any 4-port S on the record's frequencies (50 ohm a port); the delay
    taken out is the line's pure delay, or none for a given s. receiver is the far end's
    resistance across the pair and capacitance on each side.
    """
    try:
        frequency = np.asarray(record["frequency_hz"], dtype=float)
        admittance = (np.asarray(record["admittance_s"]["real"], dtype=float)
                      + 1j * np.asarray(record["admittance_s"]["imag"], dtype=float))
        currents = {tap: record["norton_a"][tap] for tap in TAPS}
    except (KeyError, TypeError) as error:
        raise LinkError(f"pulse record is incomplete: {error}") from None
    if frequency.ndim != 1 or frequency.shape != admittance.shape or len(frequency) < 2:
        raise LinkError("admittance and frequencies must be equal 1-D arrays")
    if not np.all(np.isfinite(admittance)):
        raise LinkError("admittance holds a value that is not finite")

    if s is None:
        s = channel_s(length, frequency)
        delay = generate.pure_delay(length)
    else:
        delay = 0.0
    response = transimpedance(frequency, mixed_mode(s), admittance, receiver)
    return {tap: apply(currents[tap], frequency, response, delay) for tap in TAPS}


def combine(taps):
    """Pulse of one data bit: the sum of the taps' own responses, each at its measured slot."""
    try:
        responses = [check_pulse(taps[tap], tap) for tap in TAPS]
    except (KeyError, TypeError) as error:
        raise LinkError(f"tap responses are incomplete: {error}") from None
    if len({len(response) for response in responses}) != 1:
        raise LinkError("tap responses differ in length")
    return sum(responses)


def pulse_pair(pulse):
    """Even and odd pulses of one +1 symbol (V): the measured 0-1-0 pulse is two symbol steps."""
    pulse = np.asarray(pulse, dtype=float)
    if pulse.ndim == 1:
        pulse = np.array([pulse, pulse])
    if pulse.ndim != 2 or pulse.shape[0] != 2:
        raise LinkError("pulse must be one waveform or an even and an odd one")
    return np.array([check_pulse(row) for row in pulse]) / 2


def cursor_index(pulses):
    return int(np.argmax(pulses.mean(axis=0)))


def pattern_wave(pulses, bits):
    """Periodic waveform of a bit pattern with the even and odd pulses on alternate bits.

    The pattern repeats with a period of twice its length where that length is odd, so that every
    bit meets both pulses.
    """
    bits = np.asarray(bits)
    symbols = 2.0 * bits - 1
    count = len(bits) * (2 if len(bits) % 2 else 1)
    symbols = np.resize(symbols, count)
    period = count * SAMPLES_PER_UI
    wave = np.zeros(period)
    for parity in (0, 1):
        folded = np.zeros(-(-len(pulses[parity]) // period) * period)
        folded[:len(pulses[parity])] = pulses[parity]
        folded = folded.reshape(-1, period).sum(axis=0)
        impulses = np.zeros(period)
        impulses[parity * SAMPLES_PER_UI::2 * SAMPLES_PER_UI] = symbols[parity::2]
        wave += np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(folded), period)
    return wave, bits[np.arange(count) % len(bits)]


def prbs_eye(pulse, bits=None):
    """PRBS-7 eye of the settled periodic waveform: inner height (V) at the best phase and width (UI).

    pulse is the measured 0-1-0 response of one bit, or an even and an odd one. The eye is taken
    with gialt.measure.eye, the same function as the transistor lane's.
    """
    pulses = pulse_pair(pulse)
    bits = prbs7(PRBS7_PERIOD) if bits is None else np.asarray(bits)
    wave, labels = pattern_wave(pulses, bits)
    count = len(labels)
    period = len(wave)
    t = np.arange(3 * period) * STEP
    begin = (period + cursor_index(pulses) - SAMPLES_PER_UI // 2) * STEP
    found = measure.eye(t, np.tile(wave, 3), UI, begin, count, labels)
    return {"height": found["height"], "width_ui": found["width_ui"]}


def peak_distortion(pulse):
    """Worst-case inner eye height (V) over every pattern, at the best phase within one UI of the peak."""
    pulses = pulse_pair(pulse)
    cursors, _ = cursor_matrix(pulses, SAMPLES_PER_UI)
    worst = []
    for parity in (0, 1):
        main = cursors[parity][:, 0]
        distortion = np.abs(cursors[parity][:, 1:]).sum(axis=1)
        worst.append(2 * (main - distortion))
    return float(np.min(worst, axis=0).max())


def cursor_matrix(pulses, per_ui, reach=0):
    """Cursor values of each parity at phases from one UI before to one UI after the peak.

    Row k of each matrix is a phase, column 0 the cursor bit and the rest every other bit of the
    pulse span; pulses are resampled linearly to per_ui phases a UI, and reach adds phases on
    both sides.
    """
    length = pulses.shape[1]
    peak = cursor_index(pulses) / SAMPLES_PER_UI
    phases = peak + np.arange(-per_ui - reach, per_ui + reach + 1) / per_ui
    bits = int(np.ceil(length / SAMPLES_PER_UI)) + 2
    offsets = np.arange(-bits, bits + 1)
    offsets = np.concatenate(([0], offsets[offsets != 0]))
    grid = np.arange(length) / SAMPLES_PER_UI
    matrices = []
    for parity in (0, 1):
        columns = []
        for offset in offsets:
            # the bit `offset` UI earlier has the other pulse when offset is odd
            source = pulses[(parity + offset) % 2]
            columns.append(np.interp(phases + offset, grid, source, left=0.0, right=0.0))
        matrices.append(np.array(columns).T)
    return matrices, phases


def statistical_eye(pulse, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS, ber=TARGET_BER):
    """Eye height (V) and width (UI) at a bit error ratio, over the ISI of every pattern.

    Each symbol is ±1 with equal chance and independent, the noise is Gaussian at the slicer, and
    the jitter is a Gaussian error of the sampling instant shared by the cursor and its ISI.
    The ratio at a phase and threshold is the mean over both symbols and both parities.
    """
    pulses = pulse_pair(pulse)
    if not noise_rms > 0:
        raise LinkError(f"noise must be positive, not {noise_rms!r}")
    if not jitter_rms >= 0:
        raise LinkError(f"jitter must not be negative, not {jitter_rms!r}")
    if not 0 < ber < 0.25:
        raise LinkError(f"bit error ratio {ber!r} is out of range")

    fine_step = UI / FINE_PER_UI
    reach = int(np.ceil(JITTER_REACH * jitter_rms / fine_step))
    matrices, phases = cursor_matrix(pulses, FINE_PER_UI, reach)
    if reach:
        weights = np.exp(-0.5 * (np.arange(-reach, reach + 1) * fine_step / jitter_rms) ** 2)
        weights /= weights.sum()
    else:
        weights = np.ones(1)

    # voltage grid wide enough that the periodic densities never fold over
    span = max(np.abs(matrix).sum(axis=1).max() for matrix in matrices) + 12 * noise_rms
    bin_width = noise_rms / BINS_PER_SIGMA
    count = int(2 ** np.ceil(np.log2(2 * span / bin_width)))
    bottom = -count * bin_width / 2
    levels = bottom + np.arange(count) * bin_width
    nu = np.fft.rfftfreq(count, bin_width)

    # the Gaussian noise leaves nothing of the densities' spectra beyond about 1.9 / noise_rms
    nu = nu[np.exp(-2 * (np.pi * nu * noise_rms) ** 2) > 1e-30]

    below_one = above_zero = 0
    for matrix in matrices:
        cursor, isi = matrix[:, 0], matrix[:, 1:]
        size = np.abs(isi).max(axis=0)
        large = isi[:, size >= SMALL_CURSOR * noise_rms]
        variance = noise_rms ** 2 + np.sum(isi[:, size < SMALL_CURSOR * noise_rms] ** 2, axis=1)

        characteristic = np.exp(-2 * np.pi ** 2 * np.outer(variance, nu ** 2) + 2j * np.pi * nu * bottom)
        for column in large.T:
            characteristic *= np.cos(2 * np.pi * np.outer(column, nu))

        for sign in (1, -1):
            shifted = characteristic * np.exp(-2j * np.pi * np.outer(sign * cursor, nu))
            mixed = sum(weight * shifted[k:len(matrix) - 2 * reach + k] for k, weight in enumerate(weights))
            density = np.clip(np.fft.irfft(mixed, count, axis=1), 0, None)
            if sign > 0:
                # a one read as zero at a threshold between this bin and the next
                below_one = below_one + np.cumsum(density, axis=1)
            else:
                above_zero = above_zero + np.cumsum(density[:, ::-1], axis=1)[:, ::-1]
    above_zero = np.concatenate((above_zero[:, 1:], np.zeros((len(above_zero), 1))), axis=1)
    error = (below_one + above_zero) / 4
    thresholds = levels + bin_width / 2

    heights = np.array([opening(row, thresholds, ber) for row in error])
    best = int(np.argmax(heights))
    fine_phases = phases[reach:len(phases) - reach]
    offsets = fine_phases - fine_phases[FINE_PER_UI]
    return {"height": float(heights[best]),
            "width_ui": longest_run(heights > 0) / FINE_PER_UI,
            "phase_ui": float(offsets[best]),
            "phases_ui": offsets.tolist(),
            "heights": heights.tolist()}


def opening(error, thresholds, ber):
    """Length of the run of thresholds where the error ratio is at most ber, edges on a log scale."""
    inside = np.flatnonzero(error <= ber)
    if inside.size == 0:
        return 0.0
    runs = np.split(inside, np.flatnonzero(np.diff(inside) > 1) + 1)
    widest = 0.0
    log_error = np.log(np.maximum(error, 1e-300))
    target = np.log(ber)
    for run in runs:
        low, high = run[0], run[-1]
        bottom = thresholds[low]
        top = thresholds[high]
        if low > 0:
            fraction = (log_error[low - 1] - target) / (log_error[low - 1] - log_error[low])
            bottom = thresholds[low - 1] + fraction * (thresholds[low] - thresholds[low - 1])
        if high < len(error) - 1:
            fraction = (target - log_error[high]) / (log_error[high + 1] - log_error[high])
            top = thresholds[high] + fraction * (thresholds[high + 1] - thresholds[high])
        widest = max(widest, top - bottom)
    return widest


def longest_run(mask):
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return int(np.max(np.flatnonzero(edges == -1) - np.flatnonzero(edges == 1), initial=0))


def eye_1e12(pulse, noise_rms=NOISE_RMS, jitter_rms=JITTER_RMS):
    return statistical_eye(pulse, noise_rms, jitter_rms, TARGET_BER)


def q_inverse(probability):
    return np.sqrt(2) * erfcinv(2 * probability)


def figures(record, length=1.0):
    """Model figures of a pulses.measure record through a line of the given length (m)."""
    pulse = combine(far_end(record, length))
    pattern = prbs_eye(pulse)
    statistical = eye_1e12(pulse)
    return {"eye_height_mvppd": 1e3 * pattern["height"],
            "eye_width_ui": pattern["width_ui"],
            "eye_height_1e12_mvppd": 1e3 * statistical["height"],
            "eye_width_1e12_ui": statistical["width_ui"]}


def rescale(taps, codes, pre, post):
    """Tap responses at other tap codes, each scaled by its units from the measured codes.

    Good enough to rank presets; a chosen preset is measured again at its own codes.
    """
    units = {"pre": codes["pre"], "main": UNITS - codes["pre"] - codes["post"], "post": codes["post"]}
    wanted = {"pre": pre, "main": UNITS - pre - post, "post": post}
    if pre < 0 or post < 0 or pre + post > TAP_LIMIT:
        raise LinkError(f"illegal taps pre {pre} post {post}")
    if min(units.values()) < 1:
        raise LinkError("every tap must carry a unit in the measured codes to be rescaled")
    return {tap: np.asarray(taps[tap], dtype=float) * wanted[tap] / units[tap] for tap in TAPS}


def choose_taps(taps, codes):
    """Legal taps with the widest PRBS-7 eye, then the tallest, on rescaled far-end responses."""
    results = []
    for pre in range(TAP_LIMIT + 1):
        for post in range(TAP_LIMIT + 1 - pre):
            eye = prbs_eye(combine(rescale(taps, codes, pre, post)))
            results.append((eye["width_ui"], eye["height"], pre, post))
    width, height, pre, post = max(results)
    return {"pre": pre, "post": post, "height": height, "width_ui": width}


def corner_figures(header, netlist, folder, codes, codes_18db=None):
    """Pulse runs of one corner and the model's figures: 1 m at codes, and 18 dB at codes_18db if given."""
    folder = Path(folder)
    result = figures(pulses.measure(header, netlist, folder / "pulses_1m", codes))
    if codes_18db is not None:
        record = pulses.measure(header, netlist, folder / "pulses_18db", codes_18db)
        long = figures(record, channel_length("18db"))
        result |= {"eye_height_18db_mvppd": long["eye_height_mvppd"],
                   "eye_width_18db_ui": long["eye_width_ui"],
                   "eye_height_1e12_18db_mvppd": long["eye_height_1e12_mvppd"],
                   "eye_width_1e12_18db_ui": long["eye_width_1e12_ui"]}
    return result
