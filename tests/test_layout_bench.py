# ============================================================================
# test_layout_bench.py        offset deck of the drawn comparator
# ============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import offset_bench  # noqa: E402


def test_deck_keeps_the_title_and_adds_the_latch_load():
    lines = offset_bench.deck("/run/header.spice", "/run/cells.spice").splitlines()
    original = (ROOT / "benches" / "offset.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    assert lines[0] == original[0]
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          f".include {ROOT}/cells/sr_latch.spice"]
    assert lines[4:] == original[1:]
    assert "$ROOT" not in "\n".join(lines)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert offset_bench.main() == 1


def test_failed_simulation_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert offset_bench.main() == 1
