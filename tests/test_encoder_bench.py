import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    compiled = tmp_path_factory.mktemp("encoder") / "encoder_tb.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled),
         str(ROOT / "tb/encoder_tb.sv"), str(ROOT / "rtl/encoder.sv")],
        check=True,
    )
    return compiled


def run(bench, *plusargs):
    return subprocess.run(["vvp", "-n", str(bench), *plusargs], capture_output=True, text=True)


def failures(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(lines) == 1, result.stdout
    return int(lines[0].split("=")[1])


def test_clean_encoder_passes(bench):
    result = run(bench, f"+words={CASES / 'encoder_words.txt'}")
    assert result.returncode == 0
    assert failures(result) == 0
    # 0017 and 00bf keep their count of ones, and 003b is corrected to 6
    assert "18 read, 3 with one bubble, 0 with more than one" in result.stdout
    assert "differs from the reference: 0" in result.stdout


def test_model_code_is_reported_but_not_judged(bench):
    result = run(bench, f"+words={CASES / 'encoder_words_model_differs.txt'}")
    assert result.returncode == 0
    assert failures(result) == 0
    assert "differs from the reference: 1 (not judged)" in result.stdout


def test_two_bubbles_count_as_a_failure(bench):
    result = run(bench, f"+words={CASES / 'encoder_words_two_bubbles.txt'}")
    assert result.returncode == 0
    assert failures(result) == 1
    assert "word 0015 has more than one bubble" in result.stdout


@pytest.mark.parametrize("case", ["encoder_words_garbled.txt", "encoder_words_wide.txt",
                                  "encoder_words_decimal_code.txt", "encoder_words_blank.txt",
                                  "no_such_file.txt"])
def test_unreadable_words_stop_the_bench(bench, case):
    result = run(bench, f"+words={CASES / case}")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_missing_plusarg_stops_the_bench(bench):
    result = run(bench)
    assert result.returncode != 0
    assert "failures = " not in result.stdout
