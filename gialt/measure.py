import numpy as np

PHASES_PER_UI = 64


class MeasureError(Exception):
    """A waveform or argument from which no valid figure can be taken."""


def read_wrdata(path, names):
    """Time and the named vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from error
    if not lines:
        raise MeasureError(f"{path}: empty file")

    _, header = lines[0]
    if header[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    values = np.empty((len(lines) - 1, len(header)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} values for {len(header)} columns")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: value that is not a number") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: infinite or NaN value")

    time = values[:, 0]
    falling = np.flatnonzero(np.diff(time) <= 0)
    if falling.size:
        raise MeasureError(f"{path}: time does not increase after {time[falling[0]]:.6g} s")

    absent = [name for name in names if name not in header]
    if absent:
        raise MeasureError(f"{path}: no vector {', '.join(absent)}")
    return {"time": time} | {name: values[:, header.index(name)] for name in names}


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and waveform must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("infinite or NaN sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _cover(t, begin, end):
    if begin < t[0] or end > t[-1]:
        raise MeasureError(f"window {begin:.6g} s to {end:.6g} s is outside the waveform "
                           f"({t[0]:.6g} s to {t[-1]:.6g} s)")


def _bits(values, what):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{what} must be a non-empty sequence of 0 and 1")
    return bits.astype(np.uint8)


def _slots(t, v, ui, t_begin, bit_count):
    t, v = _trace(t, v)
    if not ui > 0:
        raise MeasureError(f"unit interval must be positive, not {ui!r}")
    if not isinstance(bit_count, (int, np.integer)) or bit_count < 1:
        raise MeasureError(f"bit count must be a positive integer, not {bit_count!r}")
    _cover(t, t_begin, t_begin + bit_count * ui)
    instants = t_begin + np.arange(bit_count * PHASES_PER_UI) * (ui / PHASES_PER_UI)
    return np.interp(instants, t, v).reshape(bit_count, PHASES_PER_UI)


def _longest_run(mask):
    edges = np.diff(np.concatenate(([0], mask.astype(int), [0])))
    return int(np.max(np.flatnonzero(edges == -1) - np.flatnonzero(edges == 1), initial=0))


def crossings(t, v, threshold, direction):
    """Linearly interpolated times (s) at which v crosses threshold in direction 'rise', 'fall' or 'both'."""
    t, v = _trace(t, v)
    if direction not in ("rise", "fall", "both"):
        raise MeasureError(f"direction must be rise, fall or both, not {direction!r}")

    above = v > threshold
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    index = np.flatnonzero({"rise": rise, "fall": fall, "both": rise | fall}[direction])
    if index.size == 0:
        raise MeasureError(f"waveform never crosses {threshold:.6g} ({direction})")

    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def align_bits(samples_bits, sent_pattern):
    """Offset into one period of sent_pattern that matches the received bits best, and its error count."""
    received = _bits(samples_bits, "received bits")
    pattern = _bits(sent_pattern, "pattern")
    if received.size < pattern.size:
        raise MeasureError(f"{received.size} bits are fewer than one pattern period of {pattern.size}")

    # no inverted match is tried, so a swapped polarity counts as errors
    repeated = np.resize(pattern, pattern.size + received.size - 1)
    candidates = np.lib.stride_tricks.sliding_window_view(repeated, received.size)
    errors = np.count_nonzero(candidates != received, axis=1)
    offset = int(np.argmin(errors))
    return offset, int(errors[offset])


def compare_bits(t, v, ui, t_begin, bit_count, pattern):
    """Errors of v sliced at 0 V at the best phase of the UI grid from t_begin against a periodic pattern."""
    samples = _slots(t, v, ui, t_begin, bit_count)
    pattern = _bits(pattern, "pattern")

    # fewest errors first, then the widest margin from 0 V, then the earliest phase
    candidates = []
    for phase in range(PHASES_PER_UI):
        column = samples[:, phase]
        offset, errors = align_bits(column > 0, pattern)
        labels = pattern[(offset + np.arange(bit_count)) % pattern.size]
        margin = np.min(np.where(labels == 1, column, -column))
        candidates.append((errors, -margin, phase, offset))
    errors, _, phase, offset = min(candidates)

    return {"errors": errors, "compared": int(bit_count), "offset": offset,
            "phase": phase * ui / PHASES_PER_UI}


def eye(t, v, ui, t_begin, bit_count, labels):
    """Inner eye height (V), widest run of open phases (UI) and best phase (s) of v over labelled UI slots."""
    samples = _slots(t, v, ui, t_begin, bit_count)
    labels = _bits(labels, "labels")
    if labels.size != bit_count:
        raise MeasureError(f"{labels.size} labels for {bit_count} slots")
    if bit_count < 3 or np.all(labels[1:-1] == labels[1]):
        raise MeasureError("labels must hold both 0 and 1 away from the window ends")

    # Phases run from one UI before the slot to one UI after it, and a phase outside the
    # slot reads the neighbouring slot under the same label, so an eye centred on the
    # slot boundary is still measured whole.
    openings = []
    for step in range(-PHASES_PER_UI, 2 * PHASES_PER_UI):
        shift, phase = divmod(step, PHASES_PER_UI)
        column = samples[max(shift, 0):bit_count + min(shift, 0), phase]
        slot_labels = labels[max(-shift, 0):bit_count - max(shift, 0)]
        openings.append(column[slot_labels == 1].min() - column[slot_labels == 0].max())
    openings = np.array(openings)

    best = int(np.argmax(openings))
    return {"height": float(openings[best]),
            "width_ui": _longest_run(openings > 0) / PHASES_PER_UI,
            "phase": (best % PHASES_PER_UI) * ui / PHASES_PER_UI}


# a supply that feeds only behavioural stand-ins delivers nothing but rounding
IDLE_W = 1e-9


def energy_pj_per_bit(t, current, volts, t_begin, t_end, bit_rate, idle=False):
    """Mean power delivered by one supply over the window divided by the bit rate, in pJ/bit.

    With idle set, a supply that delivers no more than rounding gives zero in place of an error.
    """
    t, current = _trace(t, current)
    try:
        volts = np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
    except ValueError:
        raise MeasureError("supply voltage must be a number or a waveform on the same time points") from None
    if not np.all(np.isfinite(volts)):
        raise MeasureError("infinite or NaN supply voltage")
    if not t_end - t_begin >= 1e-9:
        raise MeasureError(f"window of {t_end - t_begin:.6g} s is shorter than 1 ns")
    if not bit_rate > 0:
        raise MeasureError(f"bit rate must be positive, not {bit_rate!r}")
    _cover(t, t_begin, t_end)

    # ngspice gives the branch current into the source's + terminal, so a delivering supply is negative
    inside = (t > t_begin) & (t < t_end)
    instants = np.concatenate(([t_begin], t[inside], [t_end]))
    power = np.interp(instants, t, -current * volts)
    mean = np.sum(np.diff(instants) * (power[1:] + power[:-1]) / 2) / (t_end - t_begin)
    if idle and abs(mean) <= IDLE_W:
        return 0.0
    if not mean > 0:
        raise MeasureError(f"supply delivers {mean:.6g} W; its current must be negative to deliver power")
    return mean / bit_rate * 1e12


def crossing_margin(t, data, clock, threshold, closing):
    """Worst setup and hold (s) of data crossings around the closing edges ('rise' or 'fall') of a latch clock."""
    if closing not in ("rise", "fall"):
        raise MeasureError(f"closing edge must be rise or fall, not {closing!r}")
    edges = crossings(t, clock, threshold, closing)
    toggles = crossings(t, data, threshold, "both")

    after = np.searchsorted(toggles, edges, side="right")
    usable = (after > 0) & (after < toggles.size)
    if not np.any(usable):
        raise MeasureError("no closing clock edge has data crossings on both sides")
    setup = edges[usable] - toggles[after[usable] - 1]
    hold = toggles[after[usable]] - edges[usable]
    return {"setup": float(setup.min()), "hold": float(hold.min())}


def window_mean(t, v, t_begin, t_end):
    """Time average of v from t_begin to t_end, trapezoidal on the waveform's own points."""
    t, v = _trace(t, v)
    if not t_end > t_begin:
        raise MeasureError(f"window {t_begin:.6g} s to {t_end:.6g} s is empty")
    _cover(t, t_begin, t_end)
    inside = (t > t_begin) & (t < t_end)
    instants = np.concatenate(([t_begin], t[inside], [t_end]))
    values = np.interp(instants, t, v)
    return float(np.sum(np.diff(instants) * (values[1:] + values[:-1]) / 2) / (t_end - t_begin))


def period_difference(t, v, ui, t_begin, period, phase):
    """Largest change of v at one sampling phase between each bit of a pattern period and the same bit a period later."""
    t, v = _trace(t, v)
    if not ui > 0:
        raise MeasureError(f"unit interval must be positive, not {ui!r}")
    if not isinstance(period, (int, np.integer)) or period < 1:
        raise MeasureError(f"period must be a positive integer of bits, not {period!r}")
    if not 0 <= phase < ui:
        raise MeasureError(f"sampling phase {phase!r} is outside the unit interval")
    _cover(t, t_begin, t_begin + 2 * period * ui)

    samples = np.interp(t_begin + phase + np.arange(2 * period) * ui, t, v)
    return float(np.max(np.abs(samples[period:] - samples[:period])))


# parts of a bit after the crossing that starts it: the body where the dip is sought, and the late
# stretch that gives its settled level, clear of the next edge
DIP_BODY = (0.15, 0.8)
DIP_LATE = (0.7, 0.8)


def bit_boundary(t, v, t_begin, t_end, ui):
    """Phase (s, within one UI of t_begin) of the zero crossings of v between t_begin and t_end, their circular mean."""
    t, v = _trace(t, v)
    if not ui > 0:
        raise MeasureError(f"unit interval must be positive, not {ui!r}")
    _cover(t, t_begin, t_end)
    found = crossings(t, v, 0.0, "both")
    found = found[(found > t_begin) & (found < t_end)]
    if found.size < 2:
        raise MeasureError("the waveform crosses zero fewer than twice in the window")
    pointer = np.mean(np.exp(2j * np.pi * (found - t_begin) / ui))
    if abs(pointer) < 0.5:
        raise MeasureError(f"the crossings are spread over the unit interval (phase coherence {abs(pointer):.2f})")
    return float(np.angle(pointer) / (2 * np.pi) % 1.0 * ui)


def mid_bit_dip(t, v, ui, t_begin, t_end):
    """Largest mid-bit deviation that the next bit alone brings into a bit, as a share of the settled swing.

    Bits with the same three bits up to and including their own are compared between a next bit of 1 and
    of 0. In a half-rate CML mux the idle pair's data changes from the previous bit to the next one during
    a bit, so that difference holds its kick, beside the pre tap's step, which is flat once settled.
    """
    t, v = _trace(t, v)
    start = t_begin + bit_boundary(t, v, t_begin, t_end, ui)
    count = int((t_end - start) / ui)
    if count < 16:
        raise MeasureError(f"{count} whole bits in the window, too few to compare")
    phases = np.arange(PHASES_PER_UI) / PHASES_PER_UI
    samples = np.interp(start + (np.arange(count)[:, None] + phases[None, :]) * ui, t, v)
    late = (phases >= DIP_LATE[0]) & (phases <= DIP_LATE[1])
    body = (phases >= DIP_BODY[0]) & (phases <= DIP_BODY[1])
    levels = samples[:, late].mean(axis=1)
    bits = (levels > 0).astype(int)

    steady = np.array([k for k in range(1, count - 1) if bits[k - 1] == bits[k] == bits[k + 1]])
    if steady.size == 0 or np.all(bits[steady] == bits[steady[0]]):
        raise MeasureError("no runs of three equal bits of both values to give the settled swing")
    swing = levels[steady][bits[steady] == 1].mean() - levels[steady][bits[steady] == 0].mean()

    worst, compared = 0.0, 0
    for context in range(8):
        before = [(context >> 2) & 1, (context >> 1) & 1, context & 1]
        same = [k for k in range(2, count - 1) if bits[k - 2:k + 1].tolist() == before]
        one = [k for k in same if bits[k + 1] == 1]
        zero = [k for k in same if bits[k + 1] == 0]
        if not one or not zero:
            continue
        difference = samples[one].mean(axis=0) - samples[zero].mean(axis=0)
        settled = difference[late].mean()
        worst = max(worst, float(np.max(np.abs(difference[body] - settled))))
        compared += 1
    if compared < 8:
        raise MeasureError(f"only {compared} of the 8 bit contexts occur with both next bits")
    return worst / swing
