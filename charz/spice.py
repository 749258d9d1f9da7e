"""ngspice runs in their own folders"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT = "ihp-sg13g2"

# Log lines that void a run. ngspice prints a fallback operating point with no error, so its
# notes on failed stepping and on the transient operating point count as failures here.
FATAL = [
    ("stepping failed", "the operating point needed gmin or source stepping, and it failed"),
    ("transient op", "the operating point fell back to a transient"),
    ("timestep too small", "the time step became too small"),
    ("singular matrix", "the matrix is singular"),
    ("error:", "ngspice reported an error"),
    ("no such vector", "a printed vector does not exist"),
    ("is not available", "a printed vector does not exist"),
    ("simulation(s) aborted", "the simulation was aborted"),
    ("could not find a valid modelname", "a device has no model of its size"),
    ("unknown subckt", "a subcircuit is missing"),
]

VALUE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT = re.compile(rf"^\s*([a-z][a-z0-9_().#]*)\s*=\s*({VALUE})(?:\s|$)")
FAILED = re.compile(r"^\s*([a-z][a-z0-9_().#]*)\s*=\s*failed", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^error: measure\s+(\S+)", re.IGNORECASE)


class SimulationError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root) / KIT
    if not path.is_dir():
        raise SimulationError(f"there is no {KIT} kit in {root}")
    return path


def prepare(folder):
    """Make a run folder with the kit's .spiceinit, held to one thread"""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"the kit has no {init}")
    text = init.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return folder


def check_log(text):
    """Refuse a log that shows a failed or fallback solve"""
    for number, line in enumerate(text.splitlines(), 1):
        lowered = line.lower()

        # Leave failed measures to the reading of results, which refuses each one it needs
        if lowered.startswith("error: measure") or (lowered.lstrip().startswith(".meas")
                                                     and lowered.rstrip().endswith("failed!")):
            continue

        for phrase, reason in FATAL:
            if phrase in lowered:
                raise SimulationError(f"{reason} (log line {number}: {line.strip()})")


def results(text, names, where="", may_fail=()):
    """Read each named result from a log, exactly once and as a number. A measure named in
    may_fail may report its failure instead, which reads as None."""
    wanted = {name.lower() for name in names}
    allowed = {name.lower() for name in may_fail}
    found = {}
    for line in text.splitlines():
        failed = FAILED.match(line) or MEASURE_ERROR.match(line)
        if failed and failed.group(1).lower() in wanted:
            name = failed.group(1).lower()
            if name not in allowed:
                raise SimulationError(f"{where}measure {failed.group(1)} failed ({line.strip()})")
            if name in found:
                raise SimulationError(f"{where}result {name} is printed twice")
            found[name] = None
            continue
        match = RESULT.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name not in wanted:
            continue
        if name in found:
            raise SimulationError(f"{where}result {name} is printed twice")
        found[name] = float(match.group(2))
    missing = sorted(wanted - set(found))
    if missing:
        shown = ", ".join(missing[:5]) + (" and more" if len(missing) > 5 else "")
        raise SimulationError(f"{where}{len(missing)} results are missing from the log: {shown}")
    return found


def read_checked(folder):
    """The run.log of a run folder, refused where it is missing or shows a failed or fallback solve"""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SimulationError(f"{path} is missing") from None
    try:
        check_log(text)
    except SimulationError as error:
        raise SimulationError(f"{path}: {error}") from None
    return text


def run(folder, deck):
    """Run one deck in its folder and return its checked log"""
    folder = prepare(folder)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = completed.stdout
    (folder / "run.log").write_text(log)
    try:
        if completed.returncode != 0:
            raise SimulationError(f"ngspice exited with status {completed.returncode}")
        check_log(log)
        return log
    except SimulationError as error:
        raise SimulationError(f"{folder}/run.log: {error}") from None


def main(argv=None):
    """Check the ngspice logs named on the command line"""
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python3 -m charz.spice LOG ...", file=sys.stderr)
        return 2
    for path in paths:
        try:
            check_log(Path(path).read_text())
        except (OSError, SimulationError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1
        print(f"{path}: no failed or fallback solve")
    return 0


if __name__ == "__main__":
    sys.exit(main())
