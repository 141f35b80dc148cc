"""Block benches at crossed corners, outside sign-off: temperature and passives against the transistors."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gialt.toml"

# slow transistors cold and fast ones hot at the low supply, then the passives' spread turned
# against the transistors' at each corner's own supply and temperature
CONDITIONS = {
    "ss_cold": ("ss", {"temp": -30, "vdd": 0.665}),
    "ff_hot": ("ff", {"temp": 85, "vdd": 0.665}),
    "ff_passives_high": ("ff", {"res_scale": 1.15, "cap_scale": 1.10}),
    "ss_passives_low": ("ss", {"res_scale": 0.85, "cap_scale": 0.90}),
}

FIGURE = re.compile(r"^\s*\w+ = [-+0-9.eE]+\s*$")

# the shortest bench that holds each block; duty_det's shortest is dcc, about 10 CPU minutes a run
BENCHES = ["cml_mux", "replica", "clock_path", "serialiser"]


def configured_benches(config):
    with open(ROOT / config, "rb") as handle:
        return {bench["name"]: bench for bench in tomllib.load(handle).get("bench", [])}


def reachable(entry, settings):
    """The settings that the bench can take, and those left at the corner's value.

    signoff refuses to set a parameter that a deck's own lines never use, even where its cells
    use it, so such a parameter keeps the corner's value in a deck bench.
    """
    if "deck" not in entry:
        return settings, []
    lines = [line for line in (ROOT / entry["deck"]).read_text().splitlines() if not line.lstrip().startswith("*")]
    text = "\n".join(lines)
    kept = {name: value for name, value in settings.items()
            if name in ("temp", "vdd") or re.search(rf"(?i)\b{name}\b", text)}
    return kept, [name for name in settings if name not in kept]


def command(config, bench, corner, settings, out):
    line = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for name, value in settings.items():
        line += ["--at", f"{name}={value}"]
    return line


def run(config, entry, condition, folder):
    bench = entry["name"]
    corner, settings = CONDITIONS[condition]
    settings, left = reachable(entry, settings)
    out = folder / f"{bench}.{condition}"
    done = subprocess.run(command(config, bench, corner, settings, out), cwd=ROOT, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    printed = [line.strip() for log in sorted(out.glob(f"spec/{bench}/*/*.log"))
               for line in log.read_text(errors="replace").splitlines() if FIGURE.match(line)]
    (folder / f"{bench}.{condition}.log").write_text(done.stdout + done.stderr + "".join(f"{line}\n" for line in printed))
    lines = [line for line in (done.stdout + done.stderr).splitlines()
             if line.startswith((f"{bench} ", "row ")) or "rror" in line]
    if left:
        lines.insert(0, f"{', '.join(left)} left at the {corner} value: the deck never uses it")
    verdict = "ran, rows met" if done.returncode == 0 else f"FAILED (exit {done.returncode})"
    return f"{bench} at {condition}: {verdict}\n" + "".join(f"    {line}\n" for line in lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m gialt.crossed", description=__doc__)
    parser.add_argument("benches", nargs="*", help="benches to run, by default every block bench configured")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--condition", action="append", choices=sorted(CONDITIONS), help="some conditions only")
    parser.add_argument("--folder", default="build/crossed")
    parser.add_argument("-j", dest="workers", type=int, default=2, choices=(1, 2), help="runs at once")
    options = parser.parse_args(arguments)

    known = configured_benches(options.config)
    benches = options.benches or [name for name in BENCHES if name in known]
    if unknown := [name for name in benches if name not in known]:
        parser.error(f"no bench {', '.join(unknown)} in {options.config}")
    if not benches:
        parser.error(f"none of {', '.join(BENCHES)} is configured")

    folder = (ROOT / options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, condition) for bench in benches for condition in options.condition or CONDITIONS]
    with ThreadPoolExecutor(options.workers) as pool:
        reports = list(pool.map(lambda job: run(options.config, known[job[0]], job[1], folder), jobs))

    text = "".join(reports)
    (folder / "summary.txt").write_text(text)
    print(text, end="")
    return int(any("FAILED" in report.splitlines()[0] for report in reports))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
