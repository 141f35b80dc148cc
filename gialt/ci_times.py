"""Start, wall time and CPU time of every bench run of a signoff run folder, as an RST table.

The start and end of a run are the times of its command.log.cmd (written as the run starts) and its
command.log (last written as it ends). The CPU time comes from a sampler that reads /proc once a
second while the run goes on and adds up, for each run folder, the CPU time of every process whose
environment names that folder in SIGNOFF_DIR. A process that ends within a second of its last
sample loses that second, and one that lives less than a second is missed.
"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

RUN_LOGS = ("command.log.cmd", "command.log")


class TimesError(ValueError):
    """A run folder or CPU record from which the table can't be made."""


def process_cpu(stat_text, ticks=os.sysconf("SC_CLK_TCK")):
    """(CPU seconds, start in ticks) of a /proc/PID/stat line; the command name may hold spaces."""
    try:
        fields = stat_text[stat_text.rindex(")") + 2:].split()
        return (int(fields[11]) + int(fields[12])) / ticks, int(fields[19])
    except (ValueError, IndexError):
        raise TimesError(f"unreadable stat line {stat_text[:80]!r}") from None


def run_folder_of(environ_bytes):
    for entry in environ_bytes.split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return None


def totals(seen):
    """CPU seconds for each run folder from {(pid, start): (folder, cpu)}."""
    summed = {}
    for folder, cpu in seen.values():
        summed[folder] = summed.get(folder, 0.0) + cpu
    return summed


def sample(out, period=1.0, proc=Path("/proc")):
    """Sample every process under signoff until killed, writing the totals to out every ten periods."""
    seen, count = {}, 0
    while True:
        for entry in proc.iterdir():
            if not entry.name.isdigit():
                continue
            try:
                folder = run_folder_of((entry / "environ").read_bytes())
                if folder is None:
                    continue
                cpu, start = process_cpu((entry / "stat").read_text())
            except (OSError, TimesError):
                continue
            seen[(int(entry.name), start)] = (folder, cpu)
        count += 1
        if count % 10 == 0:
            partial = Path(f"{out}.part")
            partial.write_text(json.dumps(totals(seen), indent=1) + "\n")
            partial.replace(out)
        time.sleep(period)


def runs(folder):
    """(name, start, end) of every run under folder/spec and folder/faults, by the times of its logs."""
    folder = Path(folder)
    found = []
    for command in sorted(folder.glob("**/command.log.cmd")):
        log = command.with_name("command.log")
        if not log.exists():
            raise TimesError(f"{command.parent} has no command.log; the run did not end")
        found.append((str(command.parent.relative_to(folder)), command.stat().st_mtime, log.stat().st_mtime))
    if not found:
        raise TimesError(f"no bench run under {folder}")
    return found


def read_cpu(path, folder):
    """CPU seconds for each run, keyed as runs() names them; runs under another folder are left out."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise TimesError(f"cannot read the CPU record {path}: {error}") from None
    if not isinstance(record, dict):
        raise TimesError(f"{path} is not a table of run folders")
    root = Path(folder).resolve()
    cpu = {}
    for name, seconds in record.items():
        if not isinstance(seconds, (int, float)) or seconds < 0:
            raise TimesError(f"{path}: {name} has CPU time {seconds!r}")
        try:
            cpu[str(Path(name).resolve().relative_to(root))] = float(seconds)
        except ValueError:
            continue
    return cpu


def table(found, cpu, origin=None):
    """RST table lines: run, start (min after origin), wall (min), CPU (min, or 'not sampled')."""
    origin = min(start for _, start, _ in found) if origin is None else origin
    lines = [("Run", "Start (min)", "Wall (min)", "CPU (min)")]
    for name, start, end in sorted(found, key=lambda run: (run[1], run[0])):
        if end < start:
            raise TimesError(f"{name} ends before it starts")
        used = f"{cpu[name] / 60:.1f}" if name in cpu else "not sampled"
        lines.append((name, f"{(start - origin) / 60:.1f}", f"{(end - start) / 60:.1f}", used))
    widths = [max(len(line[column]) for line in lines) for column in range(4)]
    rule = " ".join("=" * width for width in widths)
    text = [rule, " ".join(cell.ljust(width) for cell, width in zip(lines[0], widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines[1:]]
    return text + [rule]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m gialt.ci_times", description=__doc__.splitlines()[0])
    actions = parser.add_subparsers(dest="action", required=True)
    sampler = actions.add_parser("sample", help="sample CPU time until killed")
    sampler.add_argument("out", type=Path)
    report = actions.add_parser("table", help="table of a finished signoff run folder")
    report.add_argument("folder", type=Path, help="for example build/signoff/gialt")
    report.add_argument("--cpu", type=Path, help="the sampler's record of the same run")
    report.add_argument("--origin", type=float, help="time (s since the epoch) that starts are counted from")
    options = parser.parse_args(arguments)
    if options.action == "sample":
        sample(options.out)
    found = runs(options.folder)
    cpu = read_cpu(options.cpu, options.folder) if options.cpu else {}
    print("\n".join(table(found, cpu, options.origin)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TimesError as failure:
        print(f"ci_times failed: {failure}", file=sys.stderr)
        sys.exit(1)
