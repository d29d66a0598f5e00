"""CPU time of each bench from signoff's run folders: python3 -m spicerun.cpu [build/signoff ...]"""

import re
import subprocess
import sys
from pathlib import Path

from . import CPU_LINE

# ngspice's own figure ('rusage time' at the end of a deck), and the runner's after each command-bench deck
TIMES = re.compile(rf"(?m)^(?:Total analysis time \(seconds\)|{re.escape(CPU_LINE)})\s*=\s*([0-9.eE+-]+)\s*$")
RUN_LOGS = ("run.log", "command.log")


def run_folders(root):
    return sorted({log.parent for name in RUN_LOGS for log in Path(root).rglob(name)})


def log_lifetime(log):
    """Seconds from the creation of a log to its last write, or None where the file system keeps
    no creation time. signoff opens a deck's log as ngspice starts, so this is the run's wall time."""
    done = subprocess.run(["stat", "-c", "%W %.9Y", str(log)], capture_output=True, text=True)
    born, written = (done.stdout.split() + ["0", "0"])[:2]
    if done.returncode or float(born) <= 0:
        return None
    return max(float(written) - float(born), 0.0)


def run_seconds(folder):
    """Seconds of one run and where they came from: the logs' timing lines ("cpu"), or else the
    wall time of the run's log ("wall"), for decks without a timing line."""
    found = [float(value) for log in sorted(folder.rglob("*.log"))
             for value in TIMES.findall(log.read_text(errors="replace"))]
    if found:
        return sum(found), "cpu"
    for name in RUN_LOGS:
        if (folder / name).is_file():
            seconds = log_lifetime(folder / name)
            if seconds is None:
                raise SystemExit(f"bench cpu: {folder / name} has no timing line and no creation time")
            return seconds, "wall"
    raise SystemExit(f"bench cpu: {folder} holds no run log")


def bench_table(roots):
    """Rows of (bench, runs, total s, largest s, source), a bench named by its folder under the root."""
    benches = {}
    for root in roots:
        for folder in run_folders(root):
            name = str(folder.parent.relative_to(root))
            benches.setdefault(name, []).append(run_seconds(folder))
    rows = []
    for name, runs in sorted(benches.items()):
        sources = {source for _, source in runs}
        rows.append((name, len(runs), sum(seconds for seconds, _ in runs), max(seconds for seconds, _ in runs),
                     sources.pop() if len(sources) == 1 else "mixed"))
    return rows


def main(argv):
    roots = [Path(arg) for arg in argv] or [Path("build/signoff")]
    missing = [str(root) for root in roots if not root.is_dir()]
    if missing:
        raise SystemExit(f"bench cpu: no folder {', '.join(missing)}")
    rows = bench_table(roots)
    if not rows:
        raise SystemExit(f"bench cpu: no run folders under {', '.join(map(str, roots))}")
    width = max(len(name) for name, *_ in rows)
    print(f"{'bench':{width}}  runs  total min  mean s  largest s  source")
    for name, runs, total, largest, source in rows:
        print(f"{name:{width}}  {runs:4d}  {total / 60:9.1f}  {total / runs:6.0f}  {largest:9.0f}  {source}")
    print(f"{'all':{width}}  {sum(row[1] for row in rows):4d}  {sum(row[2] for row in rows) / 60:9.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
