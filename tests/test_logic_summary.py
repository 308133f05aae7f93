import pytest

from hoardcount import MeasurementError
from hoardcount.logic import read_bench_summary, read_reset_summary

BENCH = """\
FAIL 115335.3 ns take-back: fast rose 2 times, once expected
FAIL 115935.3 ns take-back: ready differs from the scoreboard in 25 cycles, first after edge 2287
random stream: 106 window hits, 135 over the high threshold, 59 under the low threshold
hc_ctrl_tb: 205 checks, 2 failures
"""

RESET = """\
FAIL 10.3 ns first edge in reset, inputs unknown: count[3] is x
hc_ctrl_reset_tb: 35 checks, 1 unknown output bits, 0 wrong values
"""


def test_bench_summary_is_read():
    summary = read_bench_summary(BENCH)
    assert summary.checks == 205
    assert summary.failures == 2


def test_reset_summary_keeps_unknown_and_wrong_apart():
    summary = read_reset_summary(RESET)
    assert (summary.checks, summary.unknown_bits, summary.wrong_values) == (35, 1, 0)
    swapped = RESET.replace("1 unknown output bits, 0 wrong values", "0 unknown output bits, 1 wrong values")
    summary = read_reset_summary(swapped)
    assert (summary.unknown_bits, summary.wrong_values) == (0, 1)


def test_missing_summary_fails():
    with pytest.raises(MeasurementError, match="no summary"):
        read_bench_summary(BENCH.rsplit("hc_ctrl_tb:", 1)[0])
    with pytest.raises(MeasurementError, match="no summary"):
        read_reset_summary("")


@pytest.mark.parametrize("line", [
    "hc_ctrl_tb: 205 checks, two failures",
    "hc_ctrl_tb: 205 checks, 2 failures, 1 more",
    "hc_ctrl_tb: 205 checks",
])
def test_garbled_summary_fails(line):
    with pytest.raises(MeasurementError, match="can't be read"):
        read_bench_summary(BENCH.replace("hc_ctrl_tb: 205 checks, 2 failures", line))


def test_failure_count_must_match_fail_lines():
    with pytest.raises(MeasurementError, match="FAIL lines"):
        read_bench_summary(BENCH.replace("2 failures", "0 failures"))
    with pytest.raises(MeasurementError, match="FAIL lines"):
        read_reset_summary(RESET.replace("1 unknown", "0 unknown"))


def test_two_summaries_or_no_checks_fail():
    with pytest.raises(MeasurementError, match="2 summary lines"):
        read_bench_summary(BENCH + "hc_ctrl_tb: 205 checks, 2 failures\n")
    with pytest.raises(MeasurementError, match="no check"):
        read_bench_summary("hc_ctrl_tb: 0 checks, 0 failures\n")
