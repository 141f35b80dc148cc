import sys
from pathlib import Path

import numpy as np

if __package__:
    from .generate import (F_STEP, Z_REFERENCE, frequency_grid, line_model, report, s_parameters,
                           text_failures)
else:
    from generate import (F_STEP, Z_REFERENCE, frequency_grid, line_model, report, s_parameters,
                          text_failures)

HERE = Path(__file__).resolve().parent
PACKAGE = HERE.parent / "rtl" / "presets_pkg.sv"

UNIT_INTERVAL = 62.5e-12
SAMPLES_PER_UI = 64
UNITS = 64
TAP_LIMIT = 22

SWING_SS = 0.35
SWING_TT = 0.40
EDGE_TIME_CONSTANT = 12e-12
R_LOAD = 50.0
C_PAD = 150e-15
C_DRIVER = 100e-15
R_FAR = 100.0
C_FAR = 150e-15


def transimpedance(f, s):
    """Far-end differential volts per ampere of tail current, steered half into each side."""
    w = 2 * np.pi * f
    identity = np.eye(4)
    admittance = (identity - s) @ np.linalg.inv(identity + s) / Z_REFERENCE

    # driver loads, pads and the bench receiver
    near = 1 / R_LOAD + 1j * w * (C_PAD + C_DRIVER)
    far = 1j * w * C_FAR
    for k, value in enumerate((near, near, far, far)):
        admittance[:, k, k] += value
    termination = np.array([[1, -1], [-1, 1]]) / R_FAR
    admittance[:, 2:, 2:] += termination

    current = np.array([0.5, -0.5, 0.0, 0.0])
    voltage = np.linalg.solve(admittance, np.broadcast_to(current, (len(f), 4))[..., None])[..., 0]
    return voltage[:, 2] - voltage[:, 3]


def pulse_response(swing, length=1.0):
    """Far-end differential response to one +1 symbol with every unit on the main tap.

    The launch swing with taps off is the tail current times the on-die 100 ohm
    in parallel with the far-end 100 ohm.
    """
    f = frequency_grid()
    rs, _ = line_model()
    current = swing / (2 * R_LOAD * R_FAR / (2 * R_LOAD + R_FAR))
    shape = UNIT_INTERVAL * np.sinc(f * UNIT_INTERVAL) * np.exp(-1j * np.pi * f * UNIT_INTERVAL)
    edge = 1 / (1 + 2j * np.pi * f * EDGE_TIME_CONSTANT)
    spectrum = current * transimpedance(f, s_parameters(f, length, rs)) * shape * edge

    # the path is 60 dB down at 40 GHz, so the samples above it are left at zero
    step = UNIT_INTERVAL / SAMPLES_PER_UI
    count = int(round(1 / (F_STEP * step)))
    padded = np.zeros(count // 2 + 1, dtype=complex)
    padded[:len(f)] = spectrum
    return np.fft.irfft(padded, count) / step


def prbs7():
    state = 0x7F
    bits = []
    for _ in range(127):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(state & 1)
        state = ((state << 1) | feedback) & 0x7F
    return 2 * np.array(bits) - 1


def check_wave(wave):
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or len(wave) == 0 or len(wave) % SAMPLES_PER_UI:
        raise ValueError("a response must be a whole number of unit intervals")
    if not np.all(np.isfinite(wave)):
        raise ValueError("a response holds a value that is not finite")
    return wave


def fold(response, bits):
    """Periodic response to one symbol for a pattern of len(bits) symbols."""
    response = check_wave(response)
    period = len(bits) * SAMPLES_PER_UI
    padded = np.zeros(-(-len(response) // period) * period)
    padded[:len(response)] = response
    return padded.reshape(-1, period).sum(axis=0)


def pattern_wave(response, bits):
    """Steady-state waveform of a periodic pattern, sampled SAMPLES_PER_UI per symbol."""
    periodic = fold(response, bits)
    impulses = np.zeros(len(periodic))
    impulses[::SAMPLES_PER_UI] = bits
    return np.fft.irfft(np.fft.rfft(impulses) * np.fft.rfft(periodic), len(periodic))


def equalise(wave, pre, post):
    """Apply the crossed pre and post taps to a waveform made with every unit on main."""
    wave = check_wave(wave)
    if pre < 0 or post < 0 or pre + post > TAP_LIMIT:
        raise ValueError(f"illegal taps pre {pre} post {post}")
    main = UNITS - pre - post
    later = np.roll(wave, SAMPLES_PER_UI)
    earlier = np.roll(wave, -SAMPLES_PER_UI)
    return (main * wave - post * later - pre * earlier) / UNITS


def opening_width(openings):
    """Widest run of sampling phases with a positive opening, in UI."""
    best = run = 0
    for value in openings:
        run = run + 1 if value > 0 else 0
        best = max(best, run)
    return best / SAMPLES_PER_UI


def pattern_eye(wave, bits, centre):
    """Inner eye height and width of a periodic waveform over phases centre -1 UI to +1 UI.

    Bit m is sampled at m UI plus the phase, so centre must be the peak delay of one symbol.
    """
    wave = check_wave(wave)
    bits = np.asarray(bits)
    if len(wave) != len(bits) * SAMPLES_PER_UI:
        raise ValueError("the waveform does not span the pattern")
    phases = centre + np.arange(-SAMPLES_PER_UI, SAMPLES_PER_UI)
    samples = wave[(np.arange(len(bits))[:, None] * SAMPLES_PER_UI + phases[None, :]) % len(wave)]
    openings = samples[bits > 0].min(axis=0) - samples[bits < 0].max(axis=0)
    return openings.max(), opening_width(openings)


def peak_distortion(response, centre):
    """Worst-case inner eye height over every data pattern, at the best phase."""
    response = check_wave(response)
    phases = centre + np.arange(-SAMPLES_PER_UI, SAMPLES_PER_UI)
    offsets = np.arange(-(len(response) // SAMPLES_PER_UI), len(response) // SAMPLES_PER_UI)
    index = phases[None, :] + offsets[:, None] * SAMPLES_PER_UI
    values = np.where((index >= 0) & (index < len(response)), response[np.clip(index, 0, len(response) - 1)], 0.0)
    cursor = values[offsets == 0][0]
    distortion = np.abs(values).sum(axis=0) - np.abs(cursor)
    return (2 * (cursor - distortion)).max()


def legal_taps():
    return [(pre, post) for pre in range(TAP_LIMIT + 1) for post in range(TAP_LIMIT + 1 - pre)]


def choose(results):
    """Widest eye first, then the tallest."""
    if not results:
        raise ValueError("no tap settings to choose from")
    return max(results, key=lambda entry: (entry["width"], entry["height"]))


def evaluate(response, taps):
    """Eye over the PRBS-7 pattern, and the bound over every pattern, for each (pre, post)."""
    bits = prbs7()
    base = pattern_wave(response, bits)
    single = fold(response, bits)
    centre = int(np.argmax(single))
    results = []
    for pre, post in taps:
        height, width = pattern_eye(equalise(base, pre, post), bits, centre)
        bound = peak_distortion(equalise(single, pre, post), centre)
        results.append({"pre": pre, "post": post, "main": UNITS - pre - post,
                        "height": height, "width": width, "bound": bound})
    return results


def row(entry):
    return (f"{entry['pre']:>4} {entry['post']:>5} {entry['main']:>5} "
            f"{1e3 * entry['height']:>12.1f} {entry['width']:>9.3f} {1e3 * entry['bound']:>17.1f}")


def choose_preset(length=1.0):
    """Widest-eye taps at ss for a line of the given length."""
    return choose(evaluate(pulse_response(SWING_SS, length), legal_taps()))


def package_text(presets):
    """SystemVerilog package of the presets, from (suffix, label, entry) in register order."""
    if not presets:
        raise ValueError("no presets to write")
    lines = [
        "// generated by channel/preset.py from the channel model, do not edit by hand",
        "// taps for the widest eye at ss on the channel model, peak-distortion estimate over PRBS-7",
        "package presets_pkg;",
    ]
    for suffix, label, entry in presets:
        pre, post = entry["pre"], entry["post"]
        if pre < 0 or post < 0 or pre + post > TAP_LIMIT:
            raise ValueError(f"illegal taps pre {pre} post {post} for preset {suffix}")
        if "height" in entry:
            label = f"{label}: {1e3 * entry['height']:.1f} mVppd and {entry['width']:.3f} UI at ss"
        lines += [
            "",
            f"  // {label}",
            f"  localparam logic [4:0] PRE_{suffix} = 5'd{pre};",
            f"  localparam logic [4:0] POST_{suffix} = 5'd{post};",
        ]
    lines += ["", "endpackage"]
    return "\n".join(lines) + "\n"


def presets():
    """Every preset of the register map, in the order of CTRL.preset."""
    _, long_length = line_model()
    return [
        ("OFF", "taps off", {"pre": 0, "post": 0}),
        ("1M", "1 m, 14 dB at 8 GHz", choose_preset()),
        ("18DB", "18 dB at 8 GHz", choose_preset(long_length)),
    ]


def main():
    arguments = sys.argv[1:]
    if arguments not in ([], ["--check"]):
        raise SystemExit("usage: channel/preset.py [--check]")

    response = pulse_response(SWING_SS)
    results = evaluate(response, legal_taps())
    best = choose(results)
    ranked = sorted(results, key=lambda entry: (-entry["width"], -entry["height"]))
    tt = evaluate(response * SWING_TT / SWING_SS, [(best["pre"], best["post"])])[0]

    print("1 m preset from the channel model (peak-distortion estimate over PRBS-7, not transistors)")
    print(f"ss: {SWING_SS} Vppd launch with taps off, {EDGE_TIME_CONSTANT * 1e12:.0f} ps edge, "
          f"{C_DRIVER * 1e15:.0f} fF driver and {C_PAD * 1e15:.0f} fF pad each side, far end "
          f"{R_FAR:.0f} ohm and {C_FAR * 1e15:.0f} fF each side")
    print(" pre  post  main  PRBS-7 mVppd  width UI  any pattern mVppd")
    for entry in ranked[:8]:
        print(row(entry))
    print(f"tt: {SWING_TT} Vppd launch, same preset")
    print(row(tt))

    lines = [
        "# generated by channel/preset.py from the channel model, do not edit by hand",
        "# peak-distortion estimate over PRBS-7 at the far end of 1 m, model figures only",
        f"pre = {best['pre']}",
        f"post = {best['post']}",
        f"main = {best['main']}",
        f"eye_height_ss_mvppd = {1e3 * best['height']:.1f}",
        f"eye_width_ss_ui = {best['width']:.3f}",
        f"eye_height_tt_mvppd = {1e3 * tt['height']:.1f}",
        f"eye_width_tt_ui = {tt['width']:.3f}",
    ]

    chosen = presets()
    print("presets for the logic (ss, widest eye)")
    print(" pre  post  main  PRBS-7 mVppd  width UI  any pattern mVppd  preset")
    for suffix, _, entry in chosen[1:]:
        print(f"{row(entry)}  {suffix}")
    texts = {HERE / "preset_1m.txt": "\n".join(lines) + "\n", PACKAGE: package_text(chosen)}

    # taps exactly, figures to one unit in their last digit
    if arguments:
        failures = [failure for path, text in texts.items() for failure in text_failures(path, text)]
        report(failures, "the committed presets are what the channel model gives",
               "the committed presets are not what the channel model gives")
        return
    for path, text in texts.items():
        path.write_text(text)


if __name__ == "__main__":
    main()
