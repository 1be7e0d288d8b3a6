import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "thuslope_seq.sv", ROOT / "tests" / "seq_tb.sv"]
SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
FIGURE = re.compile(r"(checks|failures|reset_unknowns) = (\d+)")


def parse_summary(text):
    """Return passed, failed and the printed figures of a bench log, or raise ValueError."""
    summaries = []
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if "passed" in line and "failed" in line:
            match = SUMMARY.fullmatch(line)
            if not match:
                raise ValueError(f"garbled summary line: {line!r}")
            summaries.append((int(match[1]), int(match[2])))
        match = FIGURE.fullmatch(line)
        if match:
            if match[1] in figures:
                raise ValueError(f"{match[1]} printed twice")
            figures[match[1]] = int(match[2])

    if len(summaries) != 1:
        raise ValueError(f"expected one summary line, found {len(summaries)}")
    missing = {"checks", "failures", "reset_unknowns"} - figures.keys()
    if missing:
        raise ValueError(f"missing figures: {sorted(missing)}")

    passed, failed = summaries[0]
    if passed + failed != figures["checks"] or failed != figures["failures"]:
        raise ValueError("summary line disagrees with the figures")
    return passed, failed, figures


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    build = tmp_path_factory.mktemp("seq")
    image = build / "seq_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=60,
    )
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        capture_output=True, text=True, timeout=120, cwd=build,
    )
    assert run.returncode == 0, run.stderr
    return run.stdout


# BENCH
def test_bench_has_no_failure(bench_log):
    passed, failed, figures = parse_summary(bench_log)
    assert failed == 0, "\n".join(line for line in bench_log.splitlines() if "FAIL" in line)
    assert figures["reset_unknowns"] == 0
    assert passed >= 1000


def test_bench_prints_no_failure_line(bench_log):
    assert "FAIL" not in bench_log


# PARSER
GOOD = "checks = 12\nfailures = 2\nreset_unknowns = 0\n10 passed, 2 failed\n$finish called at 5 (1ps)\n"


def test_parser_reads_counts():
    passed, failed, figures = parse_summary(GOOD)
    assert (passed, failed) == (10, 2)
    assert figures == {"checks": 12, "failures": 2, "reset_unknowns": 0}


def test_parser_reads_unknowns():
    _, _, figures = parse_summary(GOOD.replace("reset_unknowns = 0", "reset_unknowns = 3"))
    assert figures["reset_unknowns"] == 3


@pytest.mark.parametrize(
    "text",
    [
        "",
        GOOD.replace("10 passed, 2 failed\n", ""),
        GOOD.replace("10 passed, 2 failed", "10 passed, x failed"),
        GOOD.replace("10 passed, 2 failed", "10 passed 2 failed"),
        GOOD.replace("10 passed, 2 failed", "2 failed, 10 passed"),
        GOOD + "10 passed, 2 failed\n",
        GOOD.replace("failures = 2\n", ""),
        GOOD.replace("reset_unknowns = 0\n", ""),
        GOOD.replace("checks = 12", "checks = 13"),
        GOOD.replace("failures = 2", "failures = 0"),
        GOOD.replace("10 passed, 2 failed", "12 passed, 0 failed"),
        GOOD + "checks = 12\n",
    ],
)
def test_parser_rejects_bad_log(text):
    with pytest.raises(ValueError):
        parse_summary(text)
