import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from model.plant import check

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "gialt_logic"
SEED = 7
# 62.5 ps clk8g half periods need a step finer than 1 ps
TIMESCALE = ("1ps", "1fs")
PRESETS = ("off", "1m", "18db")
KEYS = ("dcc_code", "tail_code", "pre", "post", "main", "main_units", "done", "flags", "trace")


class SimulationError(RuntimeError):
    pass


def sources():
    listing = RTL / "files.f"
    names = [line.strip() for line in listing.read_text().splitlines() if line.strip() and not line.startswith("//")]
    if not names:
        raise SimulationError(f"{listing} lists no sources")
    paths = [RTL / name for name in names]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise SimulationError(f"{listing} names missing sources: {', '.join(missing)}")
    return paths


def tail(path, lines=15):
    path = Path(path)
    if not path.exists():
        return f"(no {path.name})"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def verdicts(results):
    """Each test case's failure message, or None where it passed."""
    cases = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        skipped = case.find("skipped")
        if failure is not None:
            cases[case.get("name")] = failure.get("message") or "failed"
        elif skipped is not None:
            cases[case.get("name")] = "skipped"
        else:
            cases[case.get("name")] = None
    return cases


def simulate(folder, module, environment, testcase=None):
    """Build the RTL with Icarus and run one cocotb test module in folder; return its verdicts."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    try:
        runner = get_runner("icarus")
    except SystemExit as error:
        raise SimulationError(f"no Icarus Verilog: {error}") from None
    build = folder / "sim_build"
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, always=True, timescale=TIMESCALE,
                     log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"Icarus could not build {TOP}: {error}\n{tail(folder / 'build.log')}") from None

    results = folder / f"{module.rsplit('.', 1)[-1]}.xml"
    log = folder / f"{module.rsplit('.', 1)[-1]}.log"
    results.unlink(missing_ok=True)

    # cocotb's runner exits under pytest when a case fails, so that is caught here as well
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=folder, results_xml=str(results),
                    seed=SEED, testcase=testcase, timescale=TIMESCALE, log_file=log,
                    extra_env={"PYTHONDONTWRITEBYTECODE": "1", **environment})
    except (RuntimeError, SystemExit) as error:
        if not results.exists():
            raise SimulationError(f"the simulation of {module} failed: {error}\n{tail(log)}") from None
    if not results.exists():
        raise SimulationError(f"the simulation of {module} left no results\n{tail(log)}")
    cases = verdicts(results)
    if not cases:
        raise SimulationError(f"the simulation of {module} ran no test\n{tail(log)}")
    return cases


def train(params, folder, preset="1m", cycle_limit=None):
    """Bring the logic up from rst_n in Icarus with the plant of params in the loop.

    The run fails unless done rises within cycle_limit clk2g cycles, which by default is sized
    from the logic's own time-outs at its reset settings.
    """
    check(params)
    if preset not in PRESETS:
        raise ValueError(f"preset must be one of {', '.join(PRESETS)}, not {preset!r}")
    if cycle_limit is not None and (not isinstance(cycle_limit, int) or cycle_limit <= 0):
        raise ValueError(f"cycle_limit must be a positive integer, not {cycle_limit!r}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_file = folder / "params.json"
    result_file = folder / "result.json"
    params_file.write_text(json.dumps(params) + "\n")
    result_file.unlink(missing_ok=True)

    cases = simulate(folder, "verif.train_test", {"GIALT_PARAMS": str(params_file), "GIALT_RESULT": str(result_file),
                                                 "GIALT_PRESET": preset, "GIALT_CYCLE_LIMIT": str(cycle_limit or 0)})
    failed = {name: message for name, message in cases.items() if message}
    if failed:
        raise SimulationError(f"training failed: {failed}\n{tail(folder / 'train_test.log')}")
    if not result_file.exists():
        raise SimulationError(f"training left no {result_file}")

    result = json.loads(result_file.read_text())
    missing = [key for key in KEYS if key not in result]
    if missing:
        raise SimulationError(f"training result lacks {', '.join(missing)}")
    return result


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m gialt.train",
                                     description="Train the logic on the plant model of one corner.")
    parser.add_argument("params", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--preset", default="1m", choices=PRESETS)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/train")
    options = parser.parse_args(arguments)

    params = json.loads(options.params.read_text())
    result = train(params, options.folder, preset=options.preset)
    options.out.write_text(json.dumps(result, indent=1) + "\n")
    flags = ", ".join(name for name, value in result["flags"].items() if value) or "none"
    print(f"dcc_code {result['dcc_code']}, tail_code {result['tail_code']}, pre {result['pre']}, "
          f"post {result['post']}, main {result['main']}, done {result['done']}, flags {flags}")


if __name__ == "__main__":
    main(sys.argv[1:])
