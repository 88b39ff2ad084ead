import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import drsmeasure_output
import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
BENCH = ROOT / "benches" / "th22_null_hold.sp"
EXTRACTED = ROOT / "build" / "extracted" / "drs_th22_1.spice"
RUNS = ROOT / "build" / "holdcheck"
RAW = "th22_null_hold.raw"
HOLDS = 4
DROOP_HOLD = 1
CURRENT_HOLD = 3
TOLERANCE = 0.02
# ngspice takes seconds here, so this only catches a hang
TIMEOUT = 600


LIMITS = ROOT / "signoff" / "regstudy.limits.toml"
CORNERS = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
LEAKS = {"tt": "27k", "ss": "39k"}

# the bench droops Y by some 1e-4%, far from the 10% limit, so the leaky copy loads Y with a resistor to
# ground to compare a droop near it; Y at 1 then droops by 8.82% at tt and 9.06% at ss in holds 1 and 2
VARIANTS = ["bench", "leaky"]

# the same held level and hold windows as drsmeasure reads, from the bench's own markers
IN_HOLD = " + ".join(f"(abs(v(phase) - {k}) lt 0.1)" for k in range(1, HOLDS + 1))
MEASURES = f"""let held = v(rail) * (v(level) gt 0.5)
let droop_share = abs(v(y) - held) / v(rail)
let hold_droop = droop_share * (abs(v(phase) - {DROOP_HOLD}) lt 0.1)
let hold_current = abs(i(vdut)) * (abs(v(phase) - {CURRENT_HOLD}) lt 0.1)
let in_hold = {IN_HOLD}
let all_droop = droop_share * in_hold
let all_current = abs(i(vdut)) * in_hold
meas tran droop_share_max max hold_droop
meas tran hold_current_max max hold_current
meas tran droop_share_all max all_droop
meas tran hold_current_all max all_current
"""


def deck(kit, corner, variant):
    assert BENCH.is_file(), f"{BENCH} is missing"
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run signoff extract signoff/regstudy.toml drs_th22_1"
    models = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for path in (models, cells):
        assert path.is_file(), f"{path} is missing"
    bench = BENCH.read_text()
    assert bench.count(".control\n") == 1 and bench.count(".endc\n") == 1, f"{BENCH}: expected one .control block"

    # the bench's title line becomes a comment below our own
    settings = CORNERS[corner]
    header = (f"th22_null_hold with measures, {corner}, {variant}\n"
              f".lib {models} mos_{settings['process']}\n"
              f".param vdd={settings['vdd']}\n"
              f".temp {settings['temp']}\n"
              f".include {EXTRACTED}\n"
              f".include {cells}\n")
    load = f"rleak y 0 {LEAKS[corner]}\n" if variant == "leaky" else ""
    bench = bench.replace(".control\n", load + ".control\nset num_threads=1\n")
    bench = bench.replace(".endc\n", MEASURES + ".endc\n")
    return header + bench


def measured(text, name, log):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s+at=\s*(\S+)", text, re.M)
    assert len(found) == 1, f"{len(found)} results of {name} in {log}"
    value, time = found[0]
    return float(value), float(time)


@pytest.fixture(scope="module", params=[(corner, variant) for corner in LEAKS for variant in VARIANTS],
                ids="-".join)
def simulation(request):
    corner, variant = request.param
    drsmeasure = BUILD / "drsmeasure"
    assert drsmeasure.is_file(), f"{drsmeasure} is not built"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk = ngspice_run.kit()

    # run folder
    folder = RUNS / f"{corner}-{variant}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(ngspice_run.spiceinit(pdk))
    (folder / "th22_null_hold.sp").write_text(deck(pdk, corner, variant))

    text, log = ngspice_run.run(folder, "th22_null_hold.sp", TIMEOUT)
    assert (folder / RAW).is_file(), f"ngspice wrote no {RAW} in {folder}"

    result = subprocess.run([str(drsmeasure), "hold", "--raw", str(folder / RAW), "--holds", str(HOLDS)],
                            cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, f"drsmeasure exited with {result.returncode}: {result.stderr}"
    holds, figures = drsmeasure_output.parse(result.stdout, HOLDS, "drsmeasure")

    return {
        "holds": holds,
        "figures": figures,
        "droop_share_max": measured(text, "droop_share_max", log),
        "hold_current_max": measured(text, "hold_current_max", log),
        "droop_share_all": measured(text, "droop_share_all", log),
        "hold_current_all": measured(text, "hold_current_all", log),
    }


# the totals go against ngspice's largest over all holds, because the hold with the largest figure
# changes with the corner (hold 3 droops most at ss)
def compare(what, hold, ngspice, at, drsmeasure_hold, window, ngspice_total, drsmeasure_total):
    hold_error = drsmeasure_hold / ngspice - 1
    total_error = drsmeasure_total / ngspice_total - 1
    print(f"{what}, hold {hold}: ngspice {ngspice:.6g} at {at * 1e9:.2f} ns; "
          f"drsmeasure {drsmeasure_hold:.6g} ({hold_error:+.2%}) over {window[0]:.1f} ns to {window[1]:.1f} ns; "
          f"all holds: ngspice {ngspice_total:.6g}, drsmeasure {drsmeasure_total:.6g} ({total_error:+.2%})")
    assert abs(hold_error) <= TOLERANCE, f"{what}: the hold {hold} line is {hold_error:+.2%} from ngspice"
    assert abs(total_error) <= TOLERANCE, f"{what}: the total is {total_error:+.2%} from ngspice"


def test_droop_matches_ngspice(simulation):
    share, at = simulation["droop_share_max"]
    share_total, _ = simulation["droop_share_all"]
    hold = simulation["holds"][DROOP_HOLD]
    compare("droop_pct", DROOP_HOLD, 100 * share, at, hold["droop"], (hold["start"], hold["end"]),
            100 * share_total, simulation["figures"]["droop_pct"])


def test_hold_current_matches_ngspice(simulation):
    amps, at = simulation["hold_current_max"]
    amps_total, _ = simulation["hold_current_all"]
    hold = simulation["holds"][CURRENT_HOLD]
    compare("hold_current_na", CURRENT_HOLD, 1e9 * amps, at, hold["current"], (hold["start"], hold["end"]),
            1e9 * amps_total, simulation["figures"]["hold_current_na"])
