# ============================================================================
# test_make_decision.py       decision search and timing on stand-in comparators
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import make_decision  # noqa: E402

VDD = 1.08
EVALUATION = 0.9e-9      # CLKC rises this long after CLK
RESET = 2.9e-9           # and falls this long after CLK
RESOLVE = 10e-12         # output fall of a stand-in cell


def stand_in(thresholds, rising, falling):
    """Deck with the bench's control section and behavioural cells.

    Cell k decides on the sign of its input minus thresholds[k], and its winning
    output crosses VDD/2 rising[k] after CLKC (falling[k] for a negative input)
    plus RESOLVE/2.
    """
    clock = make_decision.CONDITIONS["first_edge"] + make_decision.DELAY + EVALUATION
    lines = [
        "* decision control section on stand-in cells",
        f".csparam vdd={VDD}",
        f"VCK clkc 0 pulse(0 {VDD} {clock:.4e} 1p 1p {RESET - EVALUATION:.4e} "
        f"{make_decision.PERIOD:.4e})",
        f"VRAMP ramp 0 pulse(0 1 {clock:.4e} {RESET - EVALUATION:.4e} 1p 1p "
        f"{make_decision.PERIOD:.4e})",
    ]
    span = RESET - EVALUATION
    for k in make_decision.CELLS:
        lines += [
            f"VSP{k} sp{k} 0 0.9",
            f"VSN{k} sn{k} 0 0.9",
            f"BD{k} d{k} 0 v = v(sp{k}) - v(sn{k}) - {thresholds[k]:.6e}",
            f"BUP{k} up{k} 0 v = max(0, min(1, (v(ramp)*{span:.4e} - {rising[k]:.4e})/{RESOLVE:.1e}))",
            f"BDN{k} dn{k} 0 v = max(0, min(1, (v(ramp)*{span:.4e} - {falling[k]:.4e})/{RESOLVE:.1e}))",
            f"BP{k} outp{k} 0 v = {VDD}*(1 - (v(d{k}) > 0 ? v(up{k}) : 0))",
            f"BN{k} outn{k} 0 v = {VDD}*(1 - (v(d{k}) > 0 ? 0 : v(dn{k})))",
            f"RP{k} outp{k} 0 1meg",
            f"RN{k} outn{k} 0 1meg",
        ]
    return "\n".join(lines + make_decision.control())


def run(tmp_path, thresholds, rising, falling):
    deck = tmp_path / "stand_in.sp"
    deck.write_text(stand_in(thresholds, rising, falling))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("time_ns", "worst_cell", "cycles") and value:
            figures[name.strip()] = float(value)
    return result, figures


def offsets():
    return {k: (k - 8) * make_decision.LSB + 0.003 * (k % 5 - 2) for k in make_decision.CELLS}


def delays(value):
    return {k: value for k in make_decision.CELLS}


def test_schedule_known_answer():
    edges = make_decision.edges()
    gaps = [round((later - earlier) / 5e-9) for earlier, later in zip(edges, edges[1:])]
    assert edges[0] == pytest.approx(12.5e-9)
    assert gaps == [3] * 9 + [3, 1, 1, 1, 3, 1, 1, 1]
    assert make_decision.cycles() == 42


@pytest.mark.parametrize("slow_cell, sign", [(3, 1), (12, -1)])
def test_worst_cell_and_time(tmp_path, slow_cell, sign):
    rising, falling = delays(1.0e-9), delays(1.1e-9)
    (rising if sign > 0 else falling)[slow_cell] = 1.4e-9
    result, figures = run(tmp_path, offsets(), rising, falling)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["time_ns"] == pytest.approx(1.4 + RESOLVE * 1e9 / 2, abs=0.002)
    assert figures["worst_cell"] == slow_cell
    assert figures["cycles"] == make_decision.cycles()


def test_threshold_found_within_resolution(tmp_path):
    thresholds = offsets()
    result, _ = run(tmp_path, thresholds, delays(1.0e-9), delays(1.2e-9))
    assert result.returncode == 0, result.stdout[-2000:]
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("threshold of cell"):
            cell, value = line[len("threshold of cell"):].split(":")
            found[int(cell)] = float(value.split()[0]) * 1e-3
    assert sorted(found) == list(make_decision.CELLS)
    for k in make_decision.CELLS:
        assert found[k] == pytest.approx(thresholds[k], abs=make_decision.RESOLUTION / 2), k


def test_threshold_outside_bracket_fails(tmp_path):
    thresholds = offsets()
    thresholds[5] += 2 * make_decision.BRACKET
    result, figures = run(tmp_path, thresholds, delays(1.0e-9), delays(1.0e-9))
    assert result.returncode != 0
    assert "outside the search bracket" in result.stdout
    assert "time_ns" not in figures


def test_cell_without_decision_fails(tmp_path):
    rising = delays(1.0e-9)
    rising[9] = 2.5e-9
    result, figures = run(tmp_path, offsets(), rising, delays(1.0e-9))
    assert result.returncode != 0
    assert "gives no decision" in result.stdout
    assert "time_ns" not in figures


def test_overdrive_reaches_the_timed_inputs(tmp_path):
    make_decision.main(["--overdrive-mv", "2", "--out", str(tmp_path / "two.sp")])
    text = (tmp_path / "two.sp").read_text()
    assert "sign*0.002)/2" in text and "sign*0.005" not in text
    assert "clock to decision 2 mV beyond" in text
    assert make_decision.deck() == (Path(make_decision.__file__).with_name("decision.sp")).read_text()
