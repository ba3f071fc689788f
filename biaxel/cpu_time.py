# ------------------------------------------------------------------------------
# cpu_time.py
# CPU time of each sign-off run folder
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")

# A run folder under build/signoff/CONFIG, or under a fault's own run there.
RUN_FOLDER = re.compile(
    r"(?:^|/)signoff/(?P<config>[^/]+)/(?:faults/(?P<fault>[^/]+)/run/)?"
    r"spec/(?P<bench>[^/]+)/(?P<corner>[^/]+)(?:/|$)")


# ---------------------------------------------------------------- one process

def cpu_seconds(stat_text):
    """User plus system time of a /proc/PID/stat line, in seconds."""
    # The command name sits in parentheses and may hold spaces or parentheses.
    close = stat_text.rfind(")")
    fields = stat_text[close + 1:].split()
    if close < 0 or len(fields) < 13:
        raise ValueError(f"unreadable stat line: {stat_text[:80]!r}")
    try:
        user, system = int(fields[11]), int(fields[12])
    except ValueError:
        raise ValueError(f"unreadable stat line: {stat_text[:80]!r}") from None
    return (user + system) / TICKS


def run_folder(environ_bytes):
    """SIGNOFF_DIR of a process environment, which a command bench and its
    children inherit while they work in the project's root."""
    for entry in environ_bytes.split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return None


def sample(root, proc=Path("/proc")):
    """{pid: (folder, seconds)} of the processes working below root, each
    under its working folder or else the run folder it was started for."""
    found = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(entry / "cwd")
            stat = (entry / "stat").read_text()
            folder = cwd if RUN_FOLDER.search(cwd) else run_folder((entry / "environ").read_bytes()) or cwd
        except OSError:
            continue
        if cwd == root or cwd.startswith(root + "/"):
            found[int(entry.name)] = (folder, cpu_seconds(stat))
    return found


# ---------------------------------------------------------------- watching

def watch(roots, out, interval):
    """Poll until stopped, and keep the last time and folder seen of every process."""
    latest = {}
    while True:
        for root in roots:
            latest |= sample(root)
        lines = [f"{pid}\t{seconds:.2f}\t{cwd}\n" for pid, (cwd, seconds) in sorted(latest.items())]
        out.with_suffix(".tmp").write_text("".join(lines))
        out.with_suffix(".tmp").replace(out)
        time.sleep(interval)


# ---------------------------------------------------------------- tables

def read_log(text):
    """{pid: (folder, seconds)} of a watch log; a stray line fails."""
    rows = {}
    for line in text.splitlines():
        parts = line.split("\t")
        if len(parts) != 3 or not parts[0].isdigit():
            raise ValueError(f"unreadable watch line: {line!r}")
        rows[int(parts[0])] = (parts[2], float(parts[1]))
    if not rows:
        raise ValueError("the watch log is empty")
    return rows


def by_run(rows):
    """Seconds of (pid, (folder, seconds)) rows summed over (config, fault,
    bench, run folder); other work under the roots (builds, DRC, LVS,
    extraction) goes under bench 'other'."""
    totals = defaultdict(float)
    for _, (cwd, seconds) in rows:
        match = RUN_FOLDER.search(cwd)
        if match:
            key = (match["config"], match["fault"] or "", match["bench"], match["corner"])
        else:
            fault = re.search(r"/faults/([^/]+)/", cwd)
            key = ("", fault[1] if fault else "", "other", "")
        totals[key] += seconds
    return dict(totals)


def corner_of(folder, corners):
    """The corner that a run folder's name starts with, so that its mismatch
    samples and swept conditions (tt_sample_3, tt_order_1) add up under it."""
    found = [corner for corner in corners if folder == corner or folder.startswith(corner + "_")]
    return max(found, key=len) if found else folder


def table(totals, corners=()):
    """Rows of config, fault, bench, its corners' seconds and its sum, largest first."""
    benches = defaultdict(dict)
    for (config, fault, bench, folder), seconds in totals.items():
        corner = corner_of(folder, corners)
        benches[(config, fault, bench)][corner] = benches[(config, fault, bench)].get(corner, 0.0) + seconds
    rows = [(key, spread, sum(spread.values())) for key, spread in benches.items()]
    return sorted(rows, key=lambda row: -row[2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biaxel.cpu_time")
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch")
    watching.add_argument("out", type=Path)
    watching.add_argument("roots", nargs="+")
    watching.add_argument("--interval", type=float, default=1.0)
    tabling = commands.add_parser("table")
    tabling.add_argument("logs", type=Path, nargs="+")
    tabling.add_argument("--corners", default="", help="corner names, with commas between them")
    args = parser.parse_args(argv)

    if args.command == "watch":
        watch([os.path.realpath(root) for root in args.roots], args.out, args.interval)
        return 0

    # A process seen by more than one watch keeps its last reading.
    latest = {}
    for log in args.logs:
        latest |= read_log(log.read_text())
    corners = [corner for corner in args.corners.split(",") if corner]
    rows = table(by_run(latest.items()), corners)
    for (config, fault, bench), spread, total in rows:
        minutes = " ".join(f"{corner}={seconds / 60:.1f}" for corner, seconds in sorted(spread.items()))
        print(f"{config or '-'}\t{fault or '-'}\t{bench}\t{total / 60:.1f}\t{minutes}")
    print(f"total\t\t\t{sum(row[2] for row in rows) / 60:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as failure:
        print(f"cpu_time failed: {failure}", file=sys.stderr)
        sys.exit(1)
