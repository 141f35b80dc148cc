import gzip
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
TIMING_SCRIPT = ROOT / "flow/final_timing.tcl"
CORES = 3
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIME_SCALE = 1e-12
ROUTE_METRIC = "detailedroute__route__drc_errors"
FLOW_GOALS = ("synth", "do-floorplan", "do-place", "do-cts", "do-route", "do-finish")
STEP_LOG = re.compile(r"\d_\w+\.log")
STEP_TIME = re.compile(r"Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ")
KIT_LIBERTY = "GIALT_KIT_LIBERTY"
POWER_GROUP = "internal_power"


class FlowError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def parse_timing(text):
    """Slacks and derate paths of final_timing.tcl's report, each keyed by (check, corner)."""
    scale = None
    slacks = {}
    paths = {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if ended:
            raise FlowError(f"timing report goes on after its end: {line!r}")
        if words == ["end"]:
            ended = True
        elif words[0] == "time_scale" and len(words) == 2:
            scale = number(words[1], "time scale")
        elif words[0] == "slack" and len(words) == 4 and words[1] in CHECKS and words[2] in CORNERS:
            slacks[words[1], words[2]] = number(words[3], f"{words[1]} slack at {words[2]}")
        elif (words[0] == "path" and len(words) >= 10 and words[1] in CHECKS and words[2] in CORNERS
              and words[3] == "derated" and words[5] == "plain" and words[7] == "same" and words[9] == "points"):
            key = words[1], words[2]
            if words[8] != "1":
                raise FlowError(f"the {key[0]} path at {key[1]} with no derate is not the path timed with it")
            paths[key] = (number(words[4], f"derated {key[0]} path at {key[1]}"),
                          number(words[6], f"plain {key[0]} path at {key[1]}"))
        else:
            raise FlowError(f"unparsed line in the timing report: {line!r}")

    if not ended:
        raise FlowError("timing report has no end line; the timing run stopped early")
    if scale is None or abs(scale - TIME_SCALE) > 1e-3 * TIME_SCALE:
        raise FlowError(f"timing report is not in ps (time scale {scale})")
    expected = [(check, corner) for check in CHECKS for corner in CORNERS]
    missing = [f"{check} {corner}" for check, corner in expected if (check, corner) not in slacks]
    missing += [f"{check} path {corner}" for check, corner in expected if (check, corner) not in paths]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)}")
    return slacks, paths


def worst_slack(slacks, check):
    return min(slacks[check, corner] for corner in CORNERS)


def derate_percent(paths):
    """The smallest derate seen: late on the setup paths, early on the hold paths, each against no derate."""
    found = []
    for (check, corner), (derated, plain) in paths.items():
        if plain <= 0 or derated <= 0:
            raise FlowError(f"the {check} path at {corner} has no delay to derate ({derated} against {plain} ps)")
        ratio = derated / plain
        found.append(100 * (ratio - 1) if check == "setup" else 100 * (1 - ratio))
    if not found:
        raise FlowError("no path was timed for the derate")
    return min(found)


def route_violations(metrics):
    """DRC violations left by the detailed router, from its metrics (a dict read from JSON)."""
    if ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics lack {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_METRIC} is not a count: {value!r}")
    return value


def clock_seconds(text, what):
    """Seconds of a [h:]m:s reading such as 1:53.73 or 1:02:03.5."""
    parts = text.split(":")
    if len(parts) not in (2, 3):
        raise FlowError(f"{what} is not a [h:]m:s time: {text!r}")
    seconds = 0.0
    for part in parts:
        seconds = 60 * seconds + number(part, what)
    return seconds


def step_time(text, step):
    """Wall and CPU seconds of one flow step, from the time line at the end of its log."""
    lines = [line for line in text.splitlines() if line.startswith("Elapsed time:")]
    if len(lines) != 1:
        raise FlowError(f"the log of {step} has {len(lines)} time lines, not 1")
    match = STEP_TIME.match(lines[0])
    if not match:
        raise FlowError(f"the time line of {step} does not parse: {lines[0]!r}")
    wall = clock_seconds(match[1], f"wall time of {step}")
    cpu = number(match[2], f"user time of {step}") + number(match[3], f"system time of {step}")
    return wall, cpu


def step_times(logs):
    """(step, wall, CPU) for every step log of the flow, in the order of the steps."""
    found = [(path.stem, *step_time(path.read_text(errors="replace"), path.stem))
             for path in sorted(logs.iterdir()) if STEP_LOG.fullmatch(path.name)]
    if not found:
        raise FlowError(f"no step log in {logs}")
    return found


def write_step_times(steps, path):
    lines = ["step wall_s cpu_s"]
    lines += [f"{step} {wall:.1f} {cpu:.1f}" for step, wall, cpu in steps]
    lines.append(f"total {sum(wall for _, wall, _ in steps):.1f} {sum(cpu for _, _, cpu in steps):.1f}")
    path.write_text("\n".join(lines) + "\n")


def without_internal_power(text, name):
    """Liberty text with its internal_power groups left out; every other line is kept as it was."""
    kept = []
    depth = 0
    skipped_from = None
    for line_number, line in enumerate(text.splitlines(keepends=True), 1):
        if skipped_from is None and line.lstrip().startswith(POWER_GROUP):
            if "{" not in line:
                raise FlowError(f"{name} line {line_number}: the {POWER_GROUP} group does not open on the line "
                                "of its name")
            skipped_from = depth
        depth += line.count("{") - line.count("}")
        if depth < 0:
            raise FlowError(f"{name} line {line_number} closes more groups than it opened")
        if skipped_from is None:
            kept.append(line)
        elif depth <= skipped_from:
            skipped_from = None
    if skipped_from is not None:
        raise FlowError(f"{name} ends inside an {POWER_GROUP} group")
    if depth:
        raise FlowError(f"{name} leaves {depth} groups open")
    return "".join(kept)


def write_liberty(sources, folder):
    """Copies of the kit's Liberty files without internal power, named as the files without .gz."""
    if not sources:
        raise FlowError("the flow names no Liberty file")
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for source in sources:
        source = Path(source)
        target = folder / source.name.removesuffix(".gz")
        if target in written:
            raise FlowError(f"two Liberty files are named {target.name}")
        data = source.read_bytes()
        if source.suffix == ".gz":
            data = gzip.decompress(data)
        text = data.decode("latin-1")
        if not re.search(r"^\s*library\s*\(", text, re.MULTILINE):
            raise FlowError(f"{source.name} is not a Liberty library")
        target.write_bytes(without_internal_power(text, source.name).encode("latin-1"))
        written.append(target)
    return written


def make_variable(flow_home, work, name):
    done = subprocess.run(make_command(flow_home, work, "-s", f"print-{name}"), stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    prefix = f"{name}:"
    lines = [line for line in done.stdout.splitlines() if line.startswith(prefix)]
    if done.returncode != 0 or len(lines) != 1:
        raise FlowError(f"make could not print {name} (exit {done.returncode}): {done.stderr.strip()[-500:]}")
    return lines[0][len(prefix):].split()


def make_command(flow_home, work, *arguments):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
            *arguments]


def make(flow_home, work, log, *arguments, environment=None):
    command = make_command(flow_home, work, *arguments)
    with open(log, "w") as output:
        done = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                              env={**os.environ, **(environment or {})})
    if done.returncode != 0:
        lines = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{' '.join(arguments) or 'the flow'} failed (exit {done.returncode}); see {log}\n"
                        + "\n".join(lines))


def run(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # a fresh work folder, so no stage is taken from an earlier run
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    results = work / "results/asap7/gialt_logic/base"
    logs = work / "logs/asap7/gialt_logic/base"

    # the timed steps and the final timing load the slow and fast Liberty without its internal power, which
    # none of them reads, in 12 s in place of 27 s
    liberty = folder / "liberty"
    if liberty.exists():
        shutil.rmtree(liberty)
    write_liberty(make_variable(flow_home, work, KIT_LIBERTY), liberty)
    environment = {"GIALT_LIBERTY": str(liberty)}

    # a fresh work folder needs no check of dependencies, so each stage runs in one make rather than one a
    # step; do-finish ends with the final report (6_final.odb, 6_final.spef) and makes no GDS, which no
    # figure reads
    make(flow_home, work, folder / "flow.log", *FLOW_GOALS, environment=environment)

    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            raise FlowError(f"the flow wrote no {name}")
    write_step_times(step_times(logs), folder / "steps.txt")

    report = folder / "timing.rpt"
    if report.exists():
        report.unlink()
    make(flow_home, work, folder / "timing.log", "run", f"RUN_SCRIPT={TIMING_SCRIPT}",
         "RUN_LOG_NAME_STEM=gialt_timing", environment={**environment, "GIALT_TIMING_REPORT": str(report)})
    if not report.exists():
        raise FlowError(f"the timing run wrote no {report.name}")
    slacks, paths = parse_timing(report.read_text())

    route_log = logs / "5_2_route.json"
    if not route_log.exists():
        raise FlowError(f"the flow wrote no {route_log.name}")
    try:
        metrics = json.loads(route_log.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{route_log.name} is not JSON: {error}") from None

    print(f"setup_slack_ps = {worst_slack(slacks, 'setup'):.2f}")
    print(f"hold_slack_ps = {worst_slack(slacks, 'hold'):.2f}")
    print(f"derate_pct = {derate_percent(paths):.3f}")
    print(f"route_violations = {route_violations(metrics)}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")
    try:
        run(folder)
    except (FlowError, OSError) as error:
        print(f"flow bench could not run: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
