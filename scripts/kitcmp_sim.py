#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
DECK = REPOSITORY / "benches" / "kitcmp" / "celement_delay.sp"
EXTRACTED = REPOSITORY / "build" / "extracted" / "drs_th22_1.spice"
RUN = REPOSITORY / "build" / "kitcmp" / "delay"
SPICEINIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")
MEASURES = {"drs_rise": "drs_th22_1", "kit_rise": "kit"}


class SimulationError(RuntimeError):
    pass


def simulate(slew=0.08, load=0.005, run=RUN):
    """A to Y rise delay in ns of both circuits at tt, slew in ns and load in pF."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    spiceinit = Path(root) / SPICEINIT
    for path in (spiceinit, DECK):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    if not EXTRACTED.is_file():
        raise SimulationError(f"{EXTRACTED}: no such file, it is written by "
                              "`signoff extract signoff/regstudy.toml drs_th22_1`")

    # run folder
    run = Path(run)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(spiceinit, run / ".spiceinit")
    shutil.copy(EXTRACTED, run / EXTRACTED.name)
    (run / "kitcmp_conditions.spice").write_text(
        f".param input_slew={slew * 1e-9:.6g} output_load={load * 1e-12:.6g}\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    log = run / "ngspice.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", str(DECK)], cwd=run, env=environment,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise SimulationError(f"ngspice exited with {status}, see {log}")

    # a failed statement does not change the exit status of ngspice
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise SimulationError(f"ngspice reported {errors[0].strip()!r}, see {log}")

    delays = {}
    for measure, circuit in MEASURES.items():
        found = re.findall(rf"^{measure}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise SimulationError(f"{len(found)} results of {measure} in {log}")
        try:
            delay = float(found[0]) * 1e9
        except ValueError:
            raise SimulationError(f"{measure} = {found[0]} in {log}") from None
        if delay <= 0:
            raise SimulationError(f"{measure} = {found[0]} in {log}")
        delays[circuit] = delay
    return delays


def main():
    parser = argparse.ArgumentParser(description="A to Y rise delay of drs_th22_1 and the kit C-element")
    parser.add_argument("--slew", type=float, default=0.08, help="input slew, ns")
    parser.add_argument("--load", type=float, default=0.005, help="output load, pF")
    parser.add_argument("--run", type=Path, default=RUN)
    arguments = parser.parse_args()
    try:
        delays = simulate(arguments.slew, arguments.load, arguments.run)
    except SimulationError as error:
        print(f"kitcmp_sim.py: {error}", file=sys.stderr)
        return 1
    for circuit, delay in delays.items():
        print(f"{circuit}\trise A->Y {delay * 1000:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
