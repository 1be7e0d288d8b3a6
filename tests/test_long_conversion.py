import pytest

from thuslope import long_conversion

POST_LOG = """source_ratio = 0.541269
clock_period_ns = 50
lsb_at_out_mv = 0.629347
k128_error_lsb = -0.258969
code_k128 = -554
count_k128 = 554
residue_end_k128_lsb = -25.9111
residue_start_k128_lsb = -38.5819
prediction_k128 = 554.259
prediction_fraction_k128 = 0.258969
"""


def test_figures_read_from_the_command_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(POST_LOG)
    figures = long_conversion.read_figures(path)
    assert figures["count_k128"] == 554
    assert figures["prediction_k128"] == pytest.approx(554.259)
    text = long_conversion.report(["signoff", "sim"], {"seconds": 1902, "failed": False, "figures": figures})
    assert "| count (-code) | 554 |" in text
    assert "| start residue - end residue | -12.671 | LSB |" in text
    assert "31.7 minutes" in text


def test_missing_or_garbled_command_log_fails(tmp_path):
    with pytest.raises(long_conversion.ReportError):
        long_conversion.read_figures(tmp_path / "command.log")
    path = tmp_path / "command.log"
    path.write_text(POST_LOG.replace("count_k128 = 554", "count_k128 = many"))
    with pytest.raises(long_conversion.ReportError):
        long_conversion.read_figures(path)
    path.write_text(POST_LOG.replace("residue_start_k128_lsb", "residue_k128_lsb"))
    with pytest.raises(long_conversion.ReportError, match="residue_start_k128_lsb"):
        long_conversion.read_figures(path)


def test_failed_run_is_stated():
    text = long_conversion.report(["signoff", "sim"], {"seconds": 60, "failed": True, "reason": "signoff sim exited with status 1.",
                                                      "tail": ["chan_long tt: no line 'name = number' was printed"]})
    assert "The run failed: signoff sim exited with status 1." in text
    assert "| count" not in text
