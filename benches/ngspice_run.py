"""ngspice runs of the command benches."""

import os
import pathlib
import re
import subprocess
import sys

FAILED = re.compile(r"(?m)^.*(?:failed|Error|error:|Timestep too small|aborted).*$")
VALUE = re.compile(r"(?m)^([\w@.\[\]]+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def environment(bench, names=("HEADER", "NETLIST", "DIR", "VDD", "VCM", "VREFP", "VREFN", "CORNER", "TEMP")):
    """SIGNOFF_ variables of a run, with the levels as numbers."""
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        sys.exit(f"{bench}: missing SIGNOFF_{', SIGNOFF_'.join(missing)}; run it through signoff")
    found = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("vdd", "vcm", "vrefp", "vrefn", "temp"):
        if name in found:
            found[name] = float(found[name])
    return found


def simulate(bench, deck_text, name, folder, running=None):
    """Runs one deck in its own ngspice process and returns its exit code, log and CPU seconds.

    While it runs, the process stands in running (by deck name), so a caller can stop it.
    """
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    print(f"{bench}: running {name} deck", flush=True)
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        if running is not None:
            running[name] = process
        _, status, usage = os.wait4(process.pid, 0)
        if running is not None:
            running.pop(name, None)
    returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"{bench}: {name} deck finished, exit {returncode}, {cpu:.1f} s of CPU", flush=True)
    return returncode, log.read_text(errors="replace"), cpu


def printed(text):
    """Every 'name = number' line of a log, names as printed."""
    return {key: float(number) for key, number in VALUE.findall(text)}


def failure(bench, name, returncode, text):
    """The first failure of a run as a message, or None."""
    failed = FAILED.findall(text)
    if returncode != 0 or failed:
        return f"{bench}: ngspice failed in {name}: {(failed or ['exit ' + str(returncode)])[0]}"
    return None


def parse(bench, name, returncode, text, needed=()):
    """Every 'name = number' line of a log; exits on an ngspice failure or a missing value."""
    error = failure(bench, name, returncode, text)
    if error:
        sys.exit(error)
    values = {key.lower(): number for key, number in printed(text).items()}
    missing = [key for key in needed if key not in values]
    if missing:
        sys.exit(f"{bench}: {name} printed no {', '.join(missing)}")
    bad = [key for key in needed if values[key] != values[key] or abs(values[key]) == float("inf")]
    if bad:
        sys.exit(f"{bench}: {name} printed no number for {', '.join(bad)}")
    return values
