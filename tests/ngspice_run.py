import os
import re
import subprocess
from pathlib import Path


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "ihp-sg13g2"
    assert kit.is_dir(), f"{kit} is missing"
    return kit


def spiceinit(kit):
    lines = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text().splitlines()
    osdi = [line.replace("$PDK_ROOT/$PDK", str(kit)) for line in lines if line.startswith("osdi")]
    assert osdi, "the kit's .spiceinit loads no OSDI models"
    return "\n".join(["set num_threads=1"] + osdi) + "\n"


def run(folder, deck, timeout):
    """ngspice in batch mode on one thread in folder; returns its log, and fails on any error it reports."""
    log = folder / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                stdout=output, stderr=subprocess.STDOUT, timeout=timeout).returncode
    text = log.read_text()
    assert status == 0, f"ngspice exited with {status}, see {log}"

    # a failed statement leaves the exit status at 0
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I) or "failed!" in line]
    assert not errors, f"ngspice reported {errors[0].strip()!r}, see {log}"
    return text, log
