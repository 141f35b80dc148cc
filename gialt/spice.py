import re
import subprocess
from pathlib import Path

from gialt.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gialt.toml"

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix"
                     r"|measure.*failed|failed to converge", re.I)
RECOVERED = re.compile(r"(gmin|source) stepping completed", re.I)


def run(folder, name, text, outputs=(), judge=None):
    """Write deck NAME.sp into folder, run ngspice on one thread, and fail on any error in its log.

    ASAP7 runs can abort with exit code 0, so the log is read as well as the exit code, and every
    file named in outputs must exist afterwards. judge, if given, takes the log and returns its
    failure lines in place of every line that FAILURE matches.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "num_threads=1" not in text:
        raise MeasureError(f"deck {name} does not set num_threads=1")
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    report = log.read_text(errors="replace") if log.exists() else ""
    bad = judge(report) if judge else [line for line in report.splitlines() if FAILURE.search(line)]
    missing = [output for output in outputs if not (folder / output).exists()]
    if done.returncode != 0 or bad or missing or not report:
        raise MeasureError(f"ngspice failed on {name} (exit {done.returncode}): {bad[:3]}"
                           f"{' missing ' + ', '.join(missing) if missing else ''}; see {log}")
    return report


def recovered(log):
    """Failure lines of an ngspice log, where a singular matrix that stepping then resolved is no failure.

    An operating point can start singular where a latch's two states are both solutions, or where an
    off device leaves a node without conductance; ngspice then finds it by gmin stepping, and the run
    is sound.
    """
    lines = log.splitlines()
    failures = []
    for index, line in enumerate(lines):
        if not FAILURE.search(line):
            continue
        following = " ".join(lines[index + 1:index + 6])
        if "singular matrix" in line.lower() and RECOVERED.search(following) and "failed" not in following.lower():
            continue
        failures.append(line.strip())
    return failures


def signoff_sim_line(benches, corners, cores, defines=()):
    """The signoff sim command line of benches at corners, without its output folder."""
    return ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "-j", str(cores),
            *(item for name in defines for item in ("-D", name))]


def signoff_sim(benches, corners, out, cores, log, defines=()):
    """signoff sim of benches at corners into out, from the project's root; its exit code.

    The command line and everything that it printed go to log. The caller judges what the run left.
    """
    line = signoff_sim_line(benches, corners, cores, defines) + ["--out", str(out)]
    done = subprocess.run(line, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    Path(log).parent.mkdir(parents=True, exist_ok=True)
    Path(log).write_text(" ".join(line) + "\n" + done.stdout + done.stderr)
    return done.returncode
