# ============================================================================
# test_frontend.py            known answers of the threshold search
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import frontend  # noqa: E402
import thresholds as bench  # noqa: E402

VDD = 1.2
STEP = 10e-12


def offsets():
    rows = [line.split() for line in (CASES / "search_offsets.txt").read_text().splitlines()
            if not line.startswith("#")]
    return [[float(value) * 1e-3 for value in row] for row in rows]


def ideal_thresholds(errors=None):
    errors = errors or {}
    return {k: frontend.ideal(k) + errors.get(k, 0.0) for k in frontend.CELLS}


def synthetic(thresholds, tau=0.15e-9, one_mv=1.2e-9, swing=1.0, memory=0.0,
              inverted=False, latch=None, dead=None, moves=None):
    """One cycle of a regenerating front end a call: cycle(level) -> (decisions, imbalances).

    The held signal keeps a share memory of the step from the previous sample,
    v + memory * (previous - v). Each imbalance grows as exp(t / tau) from the
    input beyond threshold and reaches LIMIT at one_mv for 1 mV, saturating at
    the swing. latch[k] is a hidden latch offset: the imbalance grows from
    held-T+latch[k], while the decision is the sign of held-T. Within dead[k]
    of its threshold a comparator never resolves. moves[n][k] shifts comparator
    k in cycle n alone. cycle.levels keeps every level, warm-up first.
    """
    latch, dead, moves = latch or {}, dead or {}, moves or {}

    def cycle(level):
        previous = cycle.levels[-1] if cycle.levels else level
        held = level + memory * (previous - level)
        decisions = np.zeros(16)
        imbalances = np.zeros((16, len(frontend.GRID)))
        for k in frontend.CELLS:
            threshold = thresholds[k] + moves.get(len(cycle.levels), {}).get(k, 0.0)
            seen = held - threshold + latch.get(k, 0.0)
            growth = frontend.LIMIT * abs(seen) / 1e-3 * np.exp((frontend.GRID - one_mv) / tau)
            split = np.sign(seen) * np.minimum(growth, swing)
            decision = np.sign(held - threshold)
            if abs(held - threshold) < dead.get(k, 0.0):
                split, decision = 0.0 * split, 0.0
            sign = -1 if inverted else 1
            decisions[k] = sign * decision
            imbalances[k] = sign * split
        cycle.levels.append(level)
        return decisions, imbalances

    cycle.levels = []
    return cycle


def assert_bounded(state, thresholds, cycle):
    """Every threshold is the edge, farther from ideal, of a window of at most 1 mV
    between two probes that decided on either side and followed a mirror sample."""
    assert state.cycles == len(cycle.levels)
    levels = cycle.levels
    valid = np.array([levels[n] for n in range(frontend.WARM_UP, len(levels))
                      if frontend.is_mirror_history(levels[n - 1], levels[n])])
    found = state.thresholds()
    for k in frontend.CELLS:
        low = valid[valid < thresholds[k]].max()
        high = valid[valid > thresholds[k]].min()
        assert high - low <= 1e-3 + 1e-9, k
        far = low if abs(low - frontend.ideal(k)) > abs(high - frontend.ideal(k)) else high
        assert found[k] == pytest.approx(far, abs=1e-12), k
        assert abs(found[k] - frontend.ideal(k)) >= abs(thresholds[k] - frontend.ideal(k)), k


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", range(3))
def test_search_finds_known_thresholds(case):
    thresholds = ideal_thresholds(dict(zip(frontend.CELLS, offsets()[case])))
    cycle = synthetic(thresholds)
    state = frontend.search(cycle)
    assert_bounded(state, thresholds, cycle)
    assert state.cycles <= 2 + 23 + 4 * 15 + state.fillers


def test_cycle_count_of_an_ideal_front_end():
    # two warm-ups, sixteen mid-codes with seven fillers between magnitudes,
    # then two probes a threshold and a filler before each mirror pair
    cycle = synthetic(ideal_thresholds())
    state = frontend.search(cycle)
    assert_bounded(state, ideal_thresholds(), cycle)
    assert state.kinds.count("probe") == 30
    assert state.kinds.count("mid-code") == 23
    assert state.cycles == 2 + 23 + 30 + state.fillers
    assert state.fillers == 8


def test_every_probe_follows_its_mirror():
    cycle = synthetic(ideal_thresholds(dict(zip(frontend.CELLS, offsets()[1]))))
    state = frontend.search(cycle)
    levels = cycle.levels
    assert levels[:5] == [-0.375, -0.375, 0.375, -0.375, -0.325]
    assert state.kinds[:2] == ["warm-up", "warm-up"] and len(state.kinds) == len(levels)
    for n, kind in enumerate(state.kinds):
        if kind == "probe":
            assert abs(levels[n - 1] + levels[n]) <= frontend.HISTORY_SLACK + 1e-9, n


def test_memory_moves_thresholds_outward_as_near_nyquist():
    # a 2 % memory after a mirror sample scales the held signal by 1 - 2 m, so
    # threshold 15 reads 350 / 0.96 = 364.6 mV, threshold 1 the mirror, and
    # threshold 8 stays at zero
    memory = 0.02
    cycle = synthetic(ideal_thresholds(), memory=memory)
    state = frontend.search(cycle)
    found = state.thresholds()
    scaled = {k: frontend.ideal(k) / (1 - 2 * memory) for k in frontend.CELLS}
    for k in frontend.CELLS:
        assert abs(found[k] - scaled[k]) <= 1e-3 + 1e-9, k
    assert 14.0e-3 <= found[15] - frontend.ideal(15) <= 15.6e-3
    assert -15.6e-3 <= found[1] - frontend.ideal(1) <= -14.0e-3
    assert abs(found[8]) <= 1e-3


def test_hidden_latch_offset_is_bounded_by_decisions():
    errors = {3: 7.3e-3, 6: -12.6e-3, 8: 0.2e-3, 10: 4.1e-3, 12: -0.3e-3, 14: -5.5e-3}
    latch = {3: 2.4e-3, 6: -2.2e-3, 10: -3.6e-3, 12: 1.6e-3, 14: 4.5e-3}
    thresholds = ideal_thresholds(errors)
    cycle = synthetic(thresholds, latch=latch)
    state = frontend.search(cycle)
    assert_bounded(state, thresholds, cycle)
    error = {k: (state.thresholds()[k] - frontend.ideal(k)) * 1e3 for k in frontend.CELLS}
    assert 7.3 <= error[3] <= 8.3
    assert -13.6 <= error[6] <= -12.6
    assert 4.1 <= error[10] <= 5.1
    assert -1.3 <= error[12] <= 0.7
    assert -6.5 <= error[14] <= -5.5


def test_wrong_estimates_still_close_the_window():
    # imbalances that never reach LIMIT leave no crossing times to estimate from
    thresholds = ideal_thresholds({4: 0.011})
    cycle = synthetic(thresholds, swing=0.004)
    state = frontend.search(cycle)
    assert_bounded(state, thresholds, cycle)
    assert 11e-3 <= state.thresholds()[4] - frontend.ideal(4) <= 12e-3


def test_search_rejects_an_inverted_output():
    with pytest.raises(frontend.SearchError):
        frontend.search(synthetic(ideal_thresholds(), inverted=True))


def test_threshold_beyond_the_outer_mid_code_is_found():
    # 392 mV lies beyond the mid-code at 375 mV, and real decisions close it
    thresholds = ideal_thresholds({15: 0.042, 1: -0.031})
    cycle = synthetic(thresholds)
    state = frontend.search(cycle)
    assert_bounded(state, thresholds, cycle)
    assert 42.0 <= (state.thresholds()[15] - frontend.ideal(15)) * 1e3 <= 43.0
    assert -32.0 <= (state.thresholds()[1] - frontend.ideal(1)) * 1e3 <= -31.0


def test_threshold_beyond_the_assumed_end_fails():
    thresholds = ideal_thresholds()
    thresholds[15] = 0.49
    with pytest.raises(frontend.SearchError, match="comparator 15"):
        frontend.search(synthetic(thresholds))


def test_non_monotonic_decisions_fail_at_the_mid_codes():
    levels = [-0.075, -0.025, 0.025, 0.075]
    with pytest.raises(frontend.SearchError, match="not bracketed"):
        frontend.bracket(levels, [-1, 1, -1, 1], open_ends=True)
    assert frontend.bracket(levels, [-1, -1, -1, -1], open_ends=True) == (3, None)
    assert frontend.bracket(levels, [1, 1, 1, 1], open_ends=True) == (None, 0)
    with pytest.raises(frontend.SearchError):
        frontend.bracket(levels, [1, 1, 1, 1])


def test_unresolved_comparator_fails_within_the_cap():
    cycle = synthetic(ideal_thresholds(), dead={9: 2e-3})
    with pytest.raises(frontend.SearchError, match="comparator 9"):
        frontend.search(cycle)
    assert len(cycle.levels) <= frontend.CYCLES


def test_contradicting_decisions_fail_beyond_the_window_in_either_direction():
    def ends():
        return {"low": [0.0200, None], "high": [0.0230, None]}

    with pytest.raises(frontend.SearchError, match="comparator 8: negative at 24.0500"):
        frontend.narrow(ends(), 8, 0.02405, -1, None)
    with pytest.raises(frontend.SearchError, match="comparator 8: positive at 18.9500"):
        frontend.narrow(ends(), 8, 0.01895, 1, None)
    bracket = ends()
    assert not frontend.narrow(bracket, 8, 0.0210, -1, None)
    assert not frontend.narrow(bracket, 8, 0.0220, 1, None)
    assert not frontend.narrow(bracket, 8, 0.0215, 0, None)
    assert [bracket["low"][0], bracket["high"][0]] == [0.0210, 0.0220]


def test_contradicting_decisions_within_the_window_widen_the_span_both_ways():
    # the window keeps its ends; the report spans them and the contradiction,
    # so it never moves towards ideal
    bracket = {"low": [0.0210, 1], "high": [0.0215, 1]}
    assert frontend.narrow(bracket, 8, 0.0219, -1, None)
    assert [bracket["low"][0], bracket["high"][0]] == [0.0210, 0.0215]
    assert frontend.is_closed(bracket)
    assert not frontend.narrow(bracket, 8, 0.0212, 1, None)
    assert [bracket["low"][0], bracket["high"][0]] == [0.0210, 0.0212]
    assert frontend.span(bracket) == (0.0210, 0.0219)
    assert frontend.farther_edge(*frontend.span(bracket), 0.0) == 0.0219
    assert frontend.farther_edge(*frontend.span(bracket), 0.05) == 0.0210
    low_side = {"low": [0.0210, 1], "high": [0.0215, 1]}
    assert frontend.narrow(low_side, 8, 0.0203, 1, None)
    assert frontend.span(low_side) == (0.0203, 0.0215)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_later_contradiction_widens_the_report_to_its_band(sign):
    # a decision after the search, 0.4 mV inside comparator 15's (or 1's)
    # window on the wrong side, as one after a filler of the mirror comparator
    k = 15 if sign > 0 else 1
    thresholds = ideal_thresholds({15: 2e-3, 1: -2e-3})
    state = frontend.search(synthetic(thresholds))
    low, high = state.ends[k]["low"][0], state.ends[k]["high"][0]
    inside = high + 0.4e-3 if sign > 0 else low - 0.4e-3
    decisions, imbalances = np.zeros(16), np.zeros((16, len(frontend.GRID)))
    state.record(-inside, decisions, imbalances)
    decisions[k] = -sign
    state.record(inside, decisions, imbalances)
    assert state.contradictions[k] == 1
    assert frontend.is_closed(state.ends[k])
    assert state.thresholds()[k] == pytest.approx(inside, abs=1e-12)
    decisions[k] = -sign
    with pytest.raises(frontend.SearchError, match=f"comparator {k}"):
        state.record(-(inside + sign * 1.2e-3), np.zeros(16), imbalances)
        state.record(inside + sign * 1.2e-3, decisions, imbalances)


def test_search_log_names_each_probe_and_its_decision(tmp_path):
    thresholds = ideal_thresholds({12: 4.2e-3})
    state = frontend.search(synthetic(thresholds))
    frontend.write_log(state, tmp_path / "log.txt")
    lines = (tmp_path / "log.txt").read_text().splitlines()
    rows = [line.split() for line in lines if not line.startswith("#")]
    points = [line.split()[1:] for line in lines[1:] if line.startswith("#")][1:]
    assert len(rows) == state.cycles
    assert len(points) == sum(len(state.points[k]) for k in frontend.CELLS)
    assert [row[2] for row in rows[:2]] == ["warm-up", "warm-up"]
    probes = [row for row in rows if row[2] == "probe"]
    assert probes and all(int(row[3]) in frontend.CELLS for row in probes)
    for row in probes:
        k, level = int(row[3]), float(row[1]) * 1e-3
        assert int(row[5]) == (1 if level > thresholds[k] else -1)


def test_mirror_history_in_either_order():
    assert frontend.is_mirror_history(-0.35, 0.35)
    assert frontend.is_mirror_history(0.35, -0.35)
    assert frontend.is_mirror_history(-0.341, 0.35)
    assert frontend.is_mirror_history(-0.359, 0.35)
    assert not frontend.is_mirror_history(-0.339, 0.35)
    assert not frontend.is_mirror_history(-0.361, 0.35)
    assert not frontend.is_mirror_history(0.339, -0.35)
    assert not frontend.is_mirror_history(0.35, 0.35)
    assert not frontend.is_mirror_history(None, 0.35)
    assert frontend.is_mirror_history(-0.009, 0.0)
    assert frontend.is_mirror_history(0.009, 0.0)
    assert not frontend.is_mirror_history(-0.05, 0.0)


# ----------------------------------------------------------------------------
# Reading, estimation and stimulus
# ----------------------------------------------------------------------------
def test_farther_edge_in_either_order():
    assert frontend.farther_edge(0.0102, 0.0109, 0.0) == 0.0109
    assert frontend.farther_edge(-0.0109, -0.0102, 0.0) == -0.0109
    assert frontend.farther_edge(-0.0003, 0.0006, 0.0) == 0.0006
    assert frontend.farther_edge(-0.0006, 0.0003, 0.0) == -0.0006
    assert frontend.farther_edge(-0.2006, -0.1998, -0.2) == -0.2006
    assert frontend.farther_edge(0.1493, 0.1501, 0.15) == 0.1493


def test_interpolation_picks_the_zero_in_either_order():
    assert frontend.interpolate(0.0, 0.01, -1.0, 3.0) == pytest.approx(0.0025)
    assert frontend.interpolate(0.0, 0.01, -3.0, 1.0) == pytest.approx(0.0075)



def test_crossing_time_is_interpolated_and_none_when_never_reached():
    wave = np.where(frontend.GRID < 0.8e-9, 0.0, (frontend.GRID - 0.8e-9) / 1e-9)
    assert frontend.crossing_time(wave, 1) == pytest.approx(0.8e-9 + frontend.LIMIT * 1e-9)
    assert frontend.crossing_time(-wave, -1) == pytest.approx(0.8e-9 + frontend.LIMIT * 1e-9)
    assert frontend.crossing_time(0.5 * frontend.LIMIT + 0 * wave, 1) is None
    # an early swing against the decision is not its crossing
    bump = np.where(frontend.GRID < 0.3e-9, -2 * frontend.LIMIT, 0.0)
    assert frontend.crossing_time(bump + wave, 1) == pytest.approx(0.8e-9 + frontend.LIMIT * 1e-9)
    assert frontend.crossing_time(wave, 0) is None


def regeneration_points(threshold, levels, tau=0.15e-9, start=0.5e-9):
    return [(level, np.sign(level - threshold), start - tau * np.log(abs(level - threshold)))
            for level in levels]


def test_regeneration_estimate_finds_a_known_threshold():
    # two points 25 mV either side of a threshold 3.2 mV above the middle, and
    # the right time constant, give the threshold back to the candidate step
    points = regeneration_points(0.0532, [0.025, 0.075])
    found = frontend.regeneration_estimate(points, 0.025, 0.075, 0.15e-9)
    assert found == pytest.approx(0.0532, abs=0.06e-3)
    # the mirror case lands on the other side of the middle
    points = regeneration_points(0.0468, [0.025, 0.075])
    found = frontend.regeneration_estimate(points, 0.025, 0.075, 0.15e-9)
    assert found == pytest.approx(0.0468, abs=0.06e-3)


def test_regeneration_estimate_without_crossings_is_the_midpoint():
    points = [(0.025, -1.0, None), (0.075, 1.0, None)]
    assert frontend.regeneration_estimate(points, 0.025, 0.075, 0.15e-9) == pytest.approx(0.05)


def test_fit_tau_known_answer():
    points = regeneration_points(0.1, [0.095, 0.098, 0.099, 0.1012, 0.104, 0.11], tau=0.12e-9)
    assert frontend.fit_tau(points, 0.1) == pytest.approx(0.12e-9, rel=1e-6)
    # a later start on one side leaves the slope alone
    shifted = [(level, decision, time + (0.1e-9 if decision > 0 else 0.0))
               for level, decision, time in points]
    assert frontend.fit_tau(shifted, 0.1) == pytest.approx(0.12e-9, rel=1e-6)
    assert frontend.fit_tau(points[:2], 0.1) is None


def cycle_points(decisions, rise=1.9e-9, fall=3.9e-9, end=4.5e-9, split_at=2.5e-9):
    """Time points of one cycle: CLKC high from rise to fall, outputs split at split_at
    by the sign of decisions[k], and swap sides after the fall."""
    points = []
    for time in np.arange(0, end, STEP):
        clock = VDD if rise <= time < fall else 0.0
        values = {"clkc": clock}
        for k in frontend.CELLS:
            split = 0.6 * decisions[k] * (1 if split_at <= time < fall else 0)
            if time >= fall:
                split = -0.6 * decisions[k]
            values[f"t{k}n"] = 0.6 + split / 2
            values[f"t{k}p"] = 0.6 - split / 2
        points.append((time, values))
    return points


def test_reader_takes_the_decision_just_before_the_fall():
    signs = [0] + [(-1) ** k for k in frontend.CELLS]
    reader = frontend.CycleReader(VDD)
    readings = [r for time, values in cycle_points(signs) if (r := reader.add(time, values))]
    assert len(readings) == 1
    decisions, imbalances = readings[0]
    assert list(decisions[1:]) == signs[1:]
    assert imbalances.shape == (16, len(frontend.GRID))
    # the grid starts 0.1 ns after the rise, before the split at 0.6 ns
    assert imbalances[2][0] == 0 and imbalances[2][-1] == pytest.approx(0.6)


def test_reader_rejects_a_short_evaluation():
    reader = frontend.CycleReader(VDD)
    with pytest.raises(frontend.SearchError, match="shorter"):
        for time, values in cycle_points([0] + [1] * 15, fall=3.0e-9):
            reader.add(time, values)


def test_reader_rejects_a_missing_column():
    reader = frontend.CycleReader(VDD)
    time, values = cycle_points([0] + [1] * 15)[0]
    del values["t7n"]
    with pytest.raises(frontend.SearchError, match="t7n"):
        reader.add(time, values)


def test_stimulus_moves_after_each_decision():
    stimulus = frontend.Stimulus(-0.375)
    stimulus.add(0.375, 3.0e-9)
    start = frontend.FIRST_EDGE + frontend.MOVE
    assert stimulus.value("vinp", start - 1e-12) == pytest.approx(0.7 - 0.1875)
    assert stimulus.value("vinn", start - 1e-12) == pytest.approx(0.7 + 0.1875)
    assert stimulus.value("vinp", start + frontend.EDGE / 2) == pytest.approx(0.7)
    assert stimulus.value("vinp", start + frontend.EDGE) == pytest.approx(0.7 + 0.1875)
    assert stimulus.late() == 0
    stimulus.add(-0.325, frontend.FIRST_EDGE + frontend.PERIOD + frontend.MOVE + 20e-12)
    assert stimulus.late() == 1
    with pytest.raises(frontend.SearchError):
        stimulus.value("vcmi", 0.0)


def test_garbled_probe_file_fails():
    with pytest.raises(frontend.SearchError):
        frontend.read_probes(CASES / "probes_garbled.txt")


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(frontend.SearchError):
        frontend.read_probes(tmp_path / "probes.txt")


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def bench_output(monkeypatch, capsys, tmp_path, cycle, seed="7", commons=None):
    """Exit code and `name = value` lines of thresholds.py on a synthetic front end;
    commons collects the input common mode of each search."""
    for name, value in {"SIGNOFF_HEADER": "corner.lib", "SIGNOFF_NETLIST": "flash4.spice",
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD),
                        "SIGNOFF_SEED": seed}.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    commons = [] if commons is None else commons

    def run_search(header, netlist, folder, vdd, common):
        commons.append(common)
        return frontend.search(cycle), 0

    monkeypatch.setattr(frontend, "run_search", run_search)
    code = bench.main()
    lines = capsys.readouterr().out.splitlines()
    return code, dict(line.split(" = ") for line in lines)


def test_bench_prints_errors_and_cycles(monkeypatch, capsys, tmp_path):
    thresholds = ideal_thresholds({5: 6.2e-3, 11: -6.2e-3, 4: 0.011})
    cycle = synthetic(thresholds)
    code, figures = bench_output(monkeypatch, capsys, tmp_path, cycle)
    assert code == 0
    assert list(figures) == [f"error_{k:02d}_mv" for k in frontend.CELLS] + [
        "input_cm_offset_mv", "cycles", "fillers", "surprises", "contradictions",
        "widest_band_mv", "tau_ps", "late_moves"]
    assert int(figures["cycles"]) == len(cycle.levels)
    assert 6.2 <= float(figures["error_05_mv"]) <= 7.2
    assert -7.2 <= float(figures["error_11_mv"]) <= -6.2
    assert 11.0 <= float(figures["error_04_mv"]) <= 12.0


@pytest.mark.parametrize("seed, offset", [("3", 3.0), ("24", -3.0), ("", 0.0)])
def test_input_common_mode_follows_the_seed(monkeypatch, capsys, tmp_path, seed, offset):
    commons = []
    code, figures = bench_output(monkeypatch, capsys, tmp_path, synthetic(ideal_thresholds()),
                                 seed=seed, commons=commons)
    assert code == 0
    assert commons == [pytest.approx(frontend.VCMI + offset * 1e-3, abs=1e-12)]
    assert float(figures["input_cm_offset_mv"]) == offset


@pytest.mark.parametrize("seed", [None, "one"])
def test_bench_fails_without_a_seed(monkeypatch, capsys, tmp_path, seed):
    code, figures = bench_output(monkeypatch, capsys, tmp_path, synthetic(ideal_thresholds()),
                                 seed=seed)
    assert code == 1 and figures == {}


def test_bench_fails_where_a_bracket_stays_open(monkeypatch, capsys, tmp_path):
    cycle = synthetic(ideal_thresholds(), dead={9: 2e-3})
    code, figures = bench_output(monkeypatch, capsys, tmp_path, cycle)
    assert code == 1 and figures == {}


def batch_waves(thresholds, levels, gain=20.0):
    """Waveforms of a batch probe run: one level a cycle, CLKC high 2 ns of each 5 ns,
    each imbalance growing linearly in time from gain*(level - T)."""
    time = np.arange(0, len(levels) * frontend.PERIOD, STEP)
    cycle = np.minimum((time // frontend.PERIOD).astype(int), len(levels) - 1)
    phase = time % frontend.PERIOD
    high = (phase >= 1.0e-9) & (phase < 3.0e-9)
    waves = {"time": time, "clkc": np.where(high, VDD, 0.0)}
    elapsed = np.where(high, phase - 1.0e-9, 0.0) / 1e-9
    level = np.asarray(levels)[cycle]
    for k in frontend.CELLS:
        split = np.clip(gain * (level - thresholds[k]) * elapsed, -1.0, 1.0)
        waves[f"t{k}n"] = 0.6 + split / 2
        waves[f"t{k}p"] = 0.6 - split / 2
    return waves


def test_coarse_reaches_one_code_beyond_each_end():
    # threshold 1 at -390 mV lies beyond the outermost mid-code, and the
    # linear imbalances give every threshold back
    thresholds = ideal_thresholds({1: -0.040, 9: 0.0123, 15: 0.0031})
    found, cycles = frontend.coarse(lambda levels, name: batch_waves(thresholds, levels), VDD)
    assert cycles == 19
    for k in frontend.CELLS:
        assert found[k] == pytest.approx(thresholds[k], abs=0.2e-3), k


def test_coarse_names_a_comparator_beyond_its_codes():
    thresholds = ideal_thresholds({1: -0.080})
    with pytest.raises(frontend.SearchError, match="comparator 1: threshold not bracketed"):
        frontend.coarse(lambda levels, name: batch_waves(thresholds, levels), VDD)
