import numpy as np
import pytest

from octave import transfer
from octave.measure import MeasureError, read_columns
from synthetic import waveform

FIN = 860e6
VDD = 1.2


def stage_case(errors, high=None, stuck=(), periods=6):
    return {"fin": FIN, "vdd": VDD, "periods": periods, "start_deg": 10.0, "rise_ps": 60.0, "error_deg": errors,
            "duty_pct": [50.0] * 8, "low": [0.0] * 8, "high": high or [VDD] * 8, "order": list(range(8)),
            "stuck": list(stuck)}


def render(stages, tmp_path, drop=None):
    """wrdata text with the nodes of three stages, s1_0 ... s3_7."""
    stop = max(case["periods"] for case in stages.values()) / FIN
    shapes = {}
    for stage, case in stages.items():
        for k in range(8):
            shapes[f"s{stage}_{k}"] = (case, waveform(case, k))
    grid = np.unique(np.concatenate([times for _, (times, _) in shapes.values()] + [np.linspace(0, stop, 40 * round(stop * FIN) + 1)]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    names = [name for name in shapes if name != drop]
    columns = [grid]
    for name in names:
        case, (times, values) = shapes[name]
        k = int(name[-1])
        columns.append(np.full_like(grid, case["low"][k]) if k in case["stuck"] else np.interp(grid, times, values))
    header = " time " + " ".join(f"v({name})" for name in names)
    rows = [" ".join(f"{value: .16e}" for value in row) for row in np.array(columns).T]
    path = tmp_path / "transfer.txt"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def figures(stages, tmp_path, stopped=False):
    names = [name for stage in transfer.STAGES for name in transfer.node_names(stage)]
    return transfer.transfer(read_columns(render(stages, tmp_path), required=names), FIN, VDD, stopped)


def errors(worst, at):
    pattern = [0.0] * 8
    pattern[at] = worst
    pattern[(at + 4) % 8] = -worst
    return pattern


@pytest.mark.parametrize("first, second", [(1, 6), (6, 1)])
def test_decay_is_the_ratio_of_worst_errors(first, second, tmp_path):
    result = figures({1: stage_case(errors(10.0, first)), 2: stage_case(errors(4.0, second)),
                      3: stage_case([0.0] * 8)}, tmp_path)
    assert result["error_in_deg"] == pytest.approx(10.0, abs=1e-3)
    assert result["error_out_deg"] == pytest.approx(4.0, abs=1e-3)
    assert result["decay"] == pytest.approx(0.4, abs=1e-4)


def test_an_error_that_grows_reads_above_one(tmp_path):
    result = figures({1: stage_case(errors(-2.0, 3)), 2: stage_case(errors(5.0, 0)), 3: stage_case([0.0] * 8)}, tmp_path)
    assert result["decay"] == pytest.approx(2.5, abs=1e-4)


def test_swing_is_the_smallest_of_the_third_stage(tmp_path):
    high = [VDD] * 8
    high[5] = 0.9 * VDD
    result = figures({1: stage_case(errors(10.0, 0)), 2: stage_case(errors(4.0, 0)),
                      3: stage_case([0.0] * 8, high=high)}, tmp_path)
    assert result["swing_pct"] == pytest.approx(90.0, abs=1e-6)


def test_stopped_input_counts_every_edge(tmp_path):
    still = stage_case([0.0] * 8, stuck=range(8), periods=27)
    assert figures({1: still, 2: still, 3: still}, tmp_path, stopped=True) == {"stopped_edges": 0, "run_on_ns": 0.0}
    running = stage_case([0.0] * 8, stuck=[k for k in range(8) if k != 2], periods=27)
    result = figures({1: still, 2: running, 3: still}, tmp_path, stopped=True)
    # 27 periods of 1.16 ns, one rising and one falling edge each
    assert result["stopped_edges"] == 54
    assert 30 < result["run_on_ns"] < 27e9 / FIN


def test_a_stopped_window_under_30_ns_fails(tmp_path):
    still = stage_case([0.0] * 8, stuck=range(8), periods=25)
    with pytest.raises(MeasureError, match="less than 30"):
        figures({1: still, 2: still, 3: still}, tmp_path, stopped=True)


def test_a_stuck_node_fails(tmp_path):
    with pytest.raises(MeasureError, match="s2_4 has no rising edge"):
        figures({1: stage_case(errors(10.0, 0)), 2: stage_case([0.0] * 8, stuck=[4]), 3: stage_case([0.0] * 8)}, tmp_path)


def test_a_perfect_input_has_no_decay(tmp_path):
    with pytest.raises(MeasureError, match="too small for a decay"):
        figures({1: stage_case([0.0] * 8), 2: stage_case([0.0] * 8), 3: stage_case([0.0] * 8)}, tmp_path)


def test_a_missing_node_fails(tmp_path):
    stages = {1: stage_case(errors(10.0, 0)), 2: stage_case(errors(4.0, 0)), 3: stage_case([0.0] * 8)}
    path = render(stages, tmp_path, drop="s3_7")
    assert transfer.main([str(path), "--fin", str(FIN), "--vdd", str(VDD), "--pattern", "0"]) == 1


def test_a_garbled_pattern_fails(tmp_path):
    stages = {1: stage_case(errors(10.0, 0)), 2: stage_case(errors(4.0, 0)), 3: stage_case([0.0] * 8)}
    path = render(stages, tmp_path)
    assert transfer.main([str(path), "--fin", str(FIN), "--vdd", str(VDD), "--pattern", "two"]) == 1
    assert transfer.main([str(path), "--fin", str(FIN), "--vdd", str(VDD), "--pattern", "0"]) == 0
