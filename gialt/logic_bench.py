import json
import os
import shutil
import sys
from pathlib import Path

from gialt.train import ROOT, SimulationError, simulate

RESET_CASES = ("reset_outputs_known",)
LOGIC_CASES = ("duty_trained_from_45_percent", "duty_trained_from_55_percent", "trained_at_each_corner",
               "unreachable_duty_flagged",
               "detector_offset_end_code_flagged", "detector_lag_settles_with_default_wait",
               "detector_lag_wanders_with_short_wait", "instant_detector_hides_limit_cycle", "swing_trained_at_ss",
               "swing_short_wait_misses", "illegal_tap_write_refused", "buses_tie_to_lane_pins",
               "clk2g_divider_obeys_reset", "prbs7_polynomial", "prbs31_polynomial", "gearbox_serial_order")


def figure(figures, case, name):
    path = figures / f"{case}.json"
    if not path.exists():
        raise SimulationError(f"case {case} wrote no figures")
    values = json.loads(path.read_text())
    if name not in values:
        raise SimulationError(f"case {case} gives no {name}")
    return values[name]


def run(folder):
    folder = Path(folder).resolve()
    figures = folder / "figures"
    if figures.exists():
        shutil.rmtree(figures)
    environment = {"GIALT_FIGURES": str(figures)}

    # the reset test gets a simulation of its own, so no earlier case has set the state that it checks
    verdicts = {}
    for module, expected in (("verif.reset_test", RESET_CASES), ("verif.logic_cases", LOGIC_CASES)):
        cases = simulate(folder / module.rsplit(".", 1)[-1], module, environment)
        missing = [case for case in expected if case not in cases]
        if missing:
            raise SimulationError(f"{module} did not run {', '.join(missing)}")
        verdicts.update(cases)

    for case, message in verdicts.items():
        print(f"case {case}: {'passed' if message is None else 'FAILED, ' + message.splitlines()[0]}")

    # a failed case may stop before its figure, which then counts as unflagged
    unreachable = 0
    if verdicts["unreachable_duty_flagged"] is None:
        unreachable = figure(figures, "unreachable_duty_flagged", "unreachable_duty_flagged")
    unknown = figure(figures, "reset_outputs_known", "unknown_outputs")
    # a tie count from a case that did not finish its sweep is no count
    ties = None
    if verdicts["buses_tie_to_lane_pins"] is None:
        ties = figure(figures, "buses_tie_to_lane_pins", "lane_tie_mismatches")

    failures = sum(message is not None for message in verdicts.values())
    print(f"failures = {failures}")
    print(f"cases_passed = {len(verdicts) - failures}")
    print(f"unreachable_duty_flagged = {int(unreachable)}")
    print(f"unknown_outputs = {int(unknown)}")
    if ties is not None:
        print(f"lane_tie_mismatches = {int(ties)}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    try:
        run(folder)
    except (SimulationError, OSError, ValueError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
