# ============================================================================
# test_runner.py              ngspice runner on known circuits
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# One Transient a process, because the shared library keeps global state.
RC = """
import sys
sys.path.insert(0, {benches!r})
import runner

deck = '''* rc step through an external source
V1 in 0 dc 0 external
R1 in out 1k
C1 out 0 1n
.save v(out)
.tran 10n 20u 0 10n
.end
'''
seen = []

def source(name, time):
    assert name == "v1"
    return 1.0 if time >= 1e-6 else 0.0

def point(time, values):
    seen.append((time, values["out"]))
    return time < 5e-6

runner.Transient(deck, {folder!r}, "rc", source, point).run()
at_tau = min(seen, key=lambda item: abs(item[0] - 2e-6))
print(f"{{at_tau[0]:.4e}} {{at_tau[1]:.5f}} {{seen[-1][0]:.4e}}")
"""

BROKEN = """
import sys
sys.path.insert(0, {benches!r})
import runner

deck = '''* deck with an unknown model
V1 in 0 dc 0 external
M1 in in 0 0 nosuchmodel
.tran 10n 1u
.end
'''
try:
    runner.Transient(deck, {folder!r}, "broken", lambda name, time: 0.0, lambda time, values: True).run()
except runner.SpiceError as error:
    print("failed:", error)
"""


def run(script, tmp_path):
    text = script.format(benches=str(ROOT / "benches"), folder=str(tmp_path))
    return subprocess.run([sys.executable, "-c", text], capture_output=True, text=True, timeout=120)


def test_external_source_and_early_end(tmp_path):
    result = run(RC, tmp_path)
    assert result.returncode == 0, result.stderr
    time, value, last = (float(field) for field in result.stdout.split())
    # one time constant after the step, 1 - 1/e
    assert abs(time - 2e-6) < 20e-9
    assert abs(value - 0.6321) < 0.01
    # the run ends soon after point() says so, long before 20 us
    assert 5e-6 <= last < 6e-6


def test_broken_deck_fails(tmp_path):
    result = run(BROKEN, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("failed:")


def test_figure_reads_a_printed_value_and_fails_without_one():
    sys.path.insert(0, str(ROOT / "benches"))
    import runner

    log = "Note: start\npower_mw = 6.4413\npower_clock_mw = 1.96e+00\n"
    assert runner.figure(log, "power_mw") == 6.4413
    assert runner.figure(log, "power_clock_mw") == 1.96
    for garbled in ("", "power_mw is 6.4\n", "  x power_mw = 6.4\n"):
        try:
            runner.figure(garbled, "power_mw")
        except runner.SpiceError:
            continue
        raise AssertionError(f"read a figure from {garbled!r}")


def test_deck_gets_its_includes_after_the_title(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import runner
    deck = tmp_path / "plain.sp"
    deck.write_text("* title\n.include $ROOT/benches/conditions.spice\nR1 a 0 1k\n")
    lines = runner.with_includes(deck, ["/run/header.spice", "/run/cells.spice"]).splitlines()
    assert lines == ["* title", ".include /run/header.spice", ".include /run/cells.spice",
                     f".include {ROOT}/benches/conditions.spice", "R1 a 0 1k"]


def test_deck_that_is_missing_fails(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import runner
    with pytest.raises(FileNotFoundError):
        runner.with_includes(tmp_path / "none.sp", [])
