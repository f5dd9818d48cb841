"""ngspice runs of the command benches, which take models and cells from signoff."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .record import RecordError

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|Unable to open input file|no such command", re.M)
CPU = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def environment():
    """Corner, supply and the files that signoff writes for a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RecordError(f"{', '.join(missing)} not set")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "seed": int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None,
    }


def run(folder, name, body, header, netlist):
    """Run one deck in folder and return its log.

    The kit's start-up file is copied beside the deck, as the kit's own notes ask.
    The log stays as NAME.log, and its CPU time is echoed for the bench's total.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not spiceinit.is_file():
        raise RecordError(f"{spiceinit}: no kit start-up file")
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    for seconds in CPU.findall(log):
        print(f"{name}: Total analysis time (seconds) = {seconds}")
    failure = FAILURE.search(log)
    if done.returncode != 0 or failure:
        reason = failure.group(0) if failure else f"exit code {done.returncode}"
        raise RecordError(f"{deck}: ngspice failed ({reason})")
    return log


def values(log):
    """{name: every value} of the lines 'name = value' of a log, in order."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    return found


def command(name, main):
    """Exit code of a command bench's main, with the reason on stderr where a record failed."""
    try:
        return main()
    except RecordError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
