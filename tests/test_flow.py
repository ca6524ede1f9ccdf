"""The flow bench's reader: a missing result or an unreadable figure fails, never reads as zero."""
import pytest

from arutrim import MeasureError, flow


def test_missing_results_fail(tmp_path):
    (tmp_path / "6_final.odb").write_text("")
    with pytest.raises(MeasureError, match="6_final.gds"):
        flow.main(["flow", str(tmp_path)])


def test_figure_read_once():
    assert flow.figures("a = 1\nsetup_slack_ns = -0.25\n", ["setup_slack_ns"]) == {"setup_slack_ns": -0.25}


@pytest.mark.parametrize("text", ["", "setup_slack_ns = 1\nsetup_slack_ns = 2\n", "setup_slack_ns = nan?\n"])
def test_figure_missing_or_twice_fails(text):
    with pytest.raises(MeasureError):
        flow.figures(text, ["setup_slack_ns"])
