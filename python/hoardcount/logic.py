"""Summary lines of the Icarus testbenches of hc_ctrl."""

import re
from typing import NamedTuple

from .errors import MeasurementError

BENCH_NAME = "hc_ctrl_tb"
RESET_NAME = "hc_ctrl_reset_tb"
BENCH_SUMMARY = re.compile(r"hc_ctrl_tb: (\d+) checks, (\d+) failures")
RESET_SUMMARY = re.compile(r"hc_ctrl_reset_tb: (\d+) checks, (\d+) unknown output bits, (\d+) wrong values")


class BenchSummary(NamedTuple):
    checks: int
    failures: int


class ResetSummary(NamedTuple):
    checks: int
    unknown_bits: int
    wrong_values: int


def _summary_line(text, name, pattern):
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{name}:")]
    if not lines:
        raise MeasurementError(f"{name} printed no summary line")
    if len(lines) > 1:
        raise MeasurementError(f"{name} printed {len(lines)} summary lines")
    match = pattern.fullmatch(lines[0])
    if match is None:
        raise MeasurementError(f"{name} summary line can't be read: {lines[0]!r}")
    numbers = [int(group) for group in match.groups()]
    if numbers[0] == 0:
        raise MeasurementError(f"{name} made no check")
    # every failure prints its own line, so the two counts must agree
    failed_lines = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if failed_lines != sum(numbers[1:]):
        raise MeasurementError(f"{name} reports {sum(numbers[1:])} failures but printed {failed_lines} FAIL lines")
    return numbers


def read_bench_summary(text):
    """Checks and failures from the output of the self-checking testbench."""
    return BenchSummary(*_summary_line(text, BENCH_NAME, BENCH_SUMMARY))


def read_reset_summary(text):
    """Checks, unknown output bits and wrong reset values from the output of the reset test."""
    return ResetSummary(*_summary_line(text, RESET_NAME, RESET_SUMMARY))
