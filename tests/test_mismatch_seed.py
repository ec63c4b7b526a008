import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "mismatch_reset.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def drain_currents(folder, seed):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if not KIT.is_dir():
        pytest.fail(f"no kit at {KIT}")
    osdi = "".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi")))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi)
    deck = CASE.read_text().replace("$MODELS", str(KIT / "models")).replace("$SEED", str(seed))
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^(first_ua|again_ua) = (\S+)", run.stdout, re.M))
    if set(values) != {"first_ua", "again_ua"}:
        pytest.fail(f"ngspice gave no currents:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return float(values["first_ua"]), float(values["again_ua"])


def test_sample_survives_reset(tmp_path):
    first, again = drain_currents(tmp_path, 7)
    assert again == pytest.approx(first, rel=1e-9)


def test_other_seed_draws_another_sample(tmp_path):
    first_seven, _ = drain_currents(tmp_path, 7)
    first_eight, _ = drain_currents(tmp_path, 8)
    assert abs(first_eight - first_seven) > 1e-3 * first_seven
