import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import drsmeasure_output

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
BENCH = ROOT / "benches" / "th22_null_hold.sp"
EXTRACTED = ROOT / "build" / "extracted" / "drs_th22_1.spice"
RUN = ROOT / "build" / "holdcheck" / "tt"
RAW = "th22_null_hold.raw"
HOLDS = 4
DROOP_HOLD = 1
CURRENT_HOLD = 3
TOLERANCE = 0.02
# ngspice takes seconds here, so this only catches a hang
TIMEOUT = 600


# the same held level and hold windows as drsmeasure reads, from the bench's own markers
MEASURES = f"""let held = v(rail) * (v(level) gt 0.5)
let droop_share = abs(v(y) - held) / v(rail) * (abs(v(phase) - {DROOP_HOLD}) lt 0.1)
let hold_current = abs(i(vdut)) * (abs(v(phase) - {CURRENT_HOLD}) lt 0.1)
meas tran droop_share_max max droop_share
meas tran hold_current_max max hold_current
"""


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    kit = Path(root) / "ihp-sg13g2"
    assert kit.is_dir(), f"{kit} is missing"
    return kit


def deck(kit):
    assert BENCH.is_file(), f"{BENCH} is missing"
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run signoff extract signoff/regstudy.toml drs_th22_1"
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for path in (models, cells):
        assert path.is_file(), f"{path} is missing"
    bench = BENCH.read_text()
    assert bench.count(".control\n") == 1 and bench.count(".endc\n") == 1, f"{BENCH}: expected one .control block"

    # the bench's title line becomes a comment below our own
    header = (f"th22_null_hold with measures, tt\n"
              f".lib {models} mos_tt\n"
              f".param vdd=1.2\n"
              f".temp 25\n"
              f".include {EXTRACTED}\n"
              f".include {cells}\n")
    bench = bench.replace(".control\n", ".control\nset num_threads=1\n").replace(".endc\n", MEASURES + ".endc\n")
    return header + bench


def spiceinit(kit):
    lines = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text().splitlines()
    osdi = [line.replace("$PDK_ROOT/$PDK", str(kit)) for line in lines if line.startswith("osdi")]
    assert osdi, "the kit's .spiceinit loads no OSDI models"
    return "\n".join(["set num_threads=1"] + osdi) + "\n"


def measured(text, name, log):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s+at=\s*(\S+)", text, re.M)
    assert len(found) == 1, f"{len(found)} results of {name} in {log}"
    value, time = found[0]
    return float(value), float(time)


@pytest.fixture(scope="module")
def simulation():
    drsmeasure = BUILD / "drsmeasure"
    assert drsmeasure.is_file(), f"{drsmeasure} is not built"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk = kit()

    # run folder
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    (RUN / ".spiceinit").write_text(spiceinit(pdk))
    (RUN / "th22_null_hold.sp").write_text(deck(pdk))

    log = RUN / "ngspice.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", "th22_null_hold.sp"], cwd=RUN, env=environment,
                                stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT).returncode
    text = log.read_text()
    assert status == 0, f"ngspice exited with {status}, see {log}"

    # a failed statement leaves the exit status at 0
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    assert not errors, f"ngspice reported {errors[0].strip()!r}, see {log}"
    assert (RUN / RAW).is_file(), f"ngspice wrote no {RAW} in {RUN}"

    result = subprocess.run([str(drsmeasure), "hold", "--raw", str(RUN / RAW), "--holds", str(HOLDS)],
                            cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, f"drsmeasure exited with {result.returncode}: {result.stderr}"
    holds, figures = drsmeasure_output.parse(result.stdout, HOLDS, "drsmeasure")

    return {
        "holds": holds,
        "figures": figures,
        "droop_share_max": measured(text, "droop_share_max", log),
        "hold_current_max": measured(text, "hold_current_max", log),
    }


def compare(what, ngspice, at, hold, drsmeasure_hold, drsmeasure_total, window):
    hold_error = drsmeasure_hold / ngspice - 1
    total_error = drsmeasure_total / ngspice - 1
    print(f"{what}, hold {hold}: ngspice {ngspice:.6g} at {at * 1e9:.2f} ns; "
          f"drsmeasure {drsmeasure_hold:.6g} ({hold_error:+.2%}) over {window[0]:.1f} ns to {window[1]:.1f} ns, "
          f"total {drsmeasure_total:.6g} ({total_error:+.2%})")
    assert abs(hold_error) <= TOLERANCE, f"{what}: the hold {hold} line is {hold_error:+.2%} from ngspice"
    assert abs(total_error) <= TOLERANCE, f"{what}: the total is {total_error:+.2%} from ngspice"


def test_droop_matches_ngspice(simulation):
    share, at = simulation["droop_share_max"]
    hold = simulation["holds"][DROOP_HOLD]
    compare("droop_pct", 100 * share, at, DROOP_HOLD, hold["droop"], simulation["figures"]["droop_pct"],
            (hold["start"], hold["end"]))


def test_hold_current_matches_ngspice(simulation):
    amps, at = simulation["hold_current_max"]
    hold = simulation["holds"][CURRENT_HOLD]
    compare("hold_current_na", 1e9 * amps, at, CURRENT_HOLD, hold["current"],
            simulation["figures"]["hold_current_na"], (hold["start"], hold["end"]))
