# ------------------------------------------------------------------------------
# test_run_spans.py: known answers for the spans before the first compared edge
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
import run_spans  # noqa: E402
from measure import MeasurementError  # noqa: E402

PLAN = {"setup_half_fs": 125001, "link_half_fs": 500001, "first_offset_fs": 3897023, "step_after": 10,
        "step_fraction": -1, "step_shift_fs": 19631, "step_half_fs": -84, "step_turn": 1, "record_after": 36,
        "done_after": 60}


def log(releases=(5545727, 29170776), placed=(31491107,), edges=(7876632, 12024468, 16164796, 20309936,
                                                                     24452042, 31184442)):
    """A run's log in the order ngspice prints it, progress counter included."""
    lines = [" Reference value :  0.00000e+00loop 0 0 0 0 0"]
    events = [(moment, f"release {index + 1} {moment}") for index, moment in enumerate(releases)]
    events += [(moment, f"placed 43 {moment}") for moment in placed]
    events += [(moment, f"loop {moment} 0 3 32768 0") for moment in edges]
    for _, line in sorted(events):
        lines.append(f" Reference value :  1.00000e-09\r{line}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# plan words
# ------------------------------------------------------------------------------
def test_plan_values_read_back_what_plan_text_wrote():
    assert run_spans.plan_values(loop.plan_text(PLAN)) == PLAN


def test_plan_values_refuse_a_short_plan_and_a_wrong_closing_word():
    text = loop.plan_text(PLAN)
    with pytest.raises(MeasurementError):
        run_spans.plan_values("\n".join(text.split()[:-1]))
    with pytest.raises(MeasurementError):
        run_spans.plan_values(text.replace(f"{loop.PLAN_CLOSE:08x}", "600d5e76"))
    with pytest.raises(MeasurementError):
        run_spans.plan_values(text.replace("0001e849", "0001e84g"))


# ------------------------------------------------------------------------------
# spans
# ------------------------------------------------------------------------------
def test_spans_of_a_run_log():
    found, count = run_spans.spans(log(), 3.897e-9)
    lengths = {name: end - begin for name, begin, end in found}
    assert [name for name, _, _ in found] == list(run_spans.SPANS)
    assert count == 5
    assert lengths["register writes"] == pytest.approx(4.545727e-9)
    assert lengths["ring start and first division"] == pytest.approx(2.330905e-9)
    assert lengths["CK_DIV crossing"] == pytest.approx(16.57541e-9)
    assert lengths["REF side of the handover"] == pytest.approx(4.718734e-9)
    assert lengths["first division after the release"] == pytest.approx(2.320331e-9)
    assert lengths["placing offset"] == pytest.approx(3.897e-9)
    assert found[-1][2] == pytest.approx(35.388107e-9)


def test_spans_take_the_edges_between_the_releases_only():
    found, count = run_spans.spans(log(edges=(5000000, 7876632, 24452042, 31184442)), 3.897e-9)
    assert count == 2
    assert found[2][1:] == pytest.approx((7.876632e-9, 24.452042e-9))


def test_spans_refuse_a_log_without_its_events():
    with pytest.raises(MeasurementError):
        run_spans.spans(log(releases=(5545727,)), 3.897e-9)
    with pytest.raises(MeasurementError):
        run_spans.spans(log(placed=()), 3.897e-9)
    with pytest.raises(MeasurementError):
        run_spans.spans(log(placed=(31491107, 35491107)), 3.897e-9)
    with pytest.raises(MeasurementError):
        run_spans.spans(log(edges=(4000000, 31184442)), 3.897e-9)
    with pytest.raises(MeasurementError):
        run_spans.spans("garbled\n", 3.897e-9)


def test_spans_refuse_events_out_of_order():
    with pytest.raises(MeasurementError):
        run_spans.spans(log(releases=(29170776, 5545727)), 3.897e-9)
    with pytest.raises(MeasurementError):
        run_spans.spans(log(placed=(20000000,)), 3.897e-9)
    with pytest.raises(MeasurementError):
        run_spans.spans(log(), 0.0)
