# ----------------------------------------------------------------------------
# test_trim.py  checks of the LNA tank trim procedure
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from keitrim.trim import CODES, TrimError, TrimResult, main, pick, run

ROOT = Path(__file__).resolve().parent.parent

PEAKED = [0.20, 0.31, 0.45, 0.62, 0.58, 0.41, 0.29, 0.22]


def with_value(code, value, base=PEAKED):
    readings = list(base)
    readings[code] = value
    return readings


# ----------------------------------------------------------------------------
# Bad readings
# ----------------------------------------------------------------------------

def test_error_is_a_value_error():
    assert issubclass(TrimError, ValueError)


def test_flat_readings_raise():
    with pytest.raises(TrimError, match="dead LO or open input"):
        pick([0.4] * CODES)


@pytest.mark.parametrize("code", range(CODES))
def test_nan_at_every_code_raises(code):
    with pytest.raises(TrimError, match=rf"code {code}: .*not finite"):
        pick(with_value(code, math.nan))


@pytest.mark.parametrize("value", [math.inf, -math.inf])
def test_infinite_reading_raises(value):
    with pytest.raises(TrimError, match="code 5: .*not finite"):
        pick(with_value(5, value))


@pytest.mark.parametrize("code", [0, 3, 7])
@pytest.mark.parametrize("value", [0.0, -0.62, -1e-9])
def test_non_positive_reading_raises(code, value):
    with pytest.raises(TrimError, match=rf"code {code}: .*not positive"):
        pick(with_value(code, value))


@pytest.mark.parametrize("code", [0, 4, 7])
def test_missing_reading_raises(code):
    with pytest.raises(TrimError, match=rf"code {code}: no reading"):
        pick(with_value(code, None))


@pytest.mark.parametrize("value", ["0.5", b"0.5", [0.5], True])
def test_reading_of_wrong_type_raises(value):
    with pytest.raises(TrimError, match="code 2: .*not a number"):
        pick(with_value(2, value))


@pytest.mark.parametrize("count", [0, 1, 7, 9])
def test_wrong_reading_count_raises(count):
    readings = [0.1 * (index + 1) for index in range(count)]
    with pytest.raises(TrimError, match=f"got {count}"):
        pick(readings)


@pytest.mark.parametrize("readings", [None, 0.5, "12345678"])
def test_readings_not_a_sequence_raise(readings):
    with pytest.raises(TrimError, match="expected 8 readings"):
        pick(readings)


# ----------------------------------------------------------------------------
# Code choice
# ----------------------------------------------------------------------------

def test_peak_in_middle_has_no_end_flag():
    result = pick(PEAKED)
    assert result == TrimResult(code=3, at_end=False, readings=tuple(PEAKED))


def test_peak_at_code_0_is_flagged():
    result = pick([0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.35])
    assert (result.code, result.at_end) == (0, True)


def test_peak_at_code_7_is_flagged():
    result = pick([0.35, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    assert (result.code, result.at_end) == (7, True)


def test_rising_and_falling_pick_opposite_ends():
    rising = [0.1 * (code + 1) for code in range(CODES)]
    assert pick(rising).code == 7
    assert pick(rising[::-1]).code == 0


@pytest.mark.parametrize("first, second", [(2, 5), (5, 2), (0, 7), (3, 4)])
def test_tie_keeps_lower_code(first, second):
    readings = [0.2] * CODES
    readings[first] = readings[second] = 0.5
    assert pick(readings).code == min(first, second)


def test_spread_of_0_49_db_raises():
    with pytest.raises(TrimError, match=r"0\.490 dB from code \d to code 4"):
        pick(with_value(4, 10 ** (0.49 / 20), base=[1.0] * CODES))


def test_spread_of_0_51_db_passes():
    result = pick(with_value(4, 10 ** (0.51 / 20), base=[1.0] * CODES))
    assert (result.code, result.at_end) == (4, False)


def test_result_is_frozen_with_float_readings():
    result = pick([1, 2, 3, 4, 5, 4, 3, 2])
    assert result.readings == (1.0, 2.0, 3.0, 4.0, 5.0, 4.0, 3.0, 2.0)
    assert all(type(value) is float for value in result.readings)
    with pytest.raises(dataclasses.FrozenInstanceError):
        result.code = 0


# ----------------------------------------------------------------------------
# Reading through run()
# ----------------------------------------------------------------------------

def test_run_reads_eight_codes_in_order():
    calls = []

    def read(code):
        calls.append(code)
        return PEAKED[code]

    result = run(read)
    assert calls == list(range(CODES))
    assert (result.code, result.at_end) == (3, False)


def test_run_reports_bad_reading_by_code():
    with pytest.raises(TrimError, match="code 6: no reading"):
        run(lambda code: None if code == 6 else PEAKED[code])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_prints_code_and_flag(capsys):
    assert main([str(value) for value in PEAKED]) == 0
    assert capsys.readouterr().out == "code = 3\nat_end = 0\n"


def test_command_line_flags_end_code(capsys):
    assert main(["1", "2", "3", "4", "5", "6", "7", "8"]) == 0
    assert capsys.readouterr().out == "code = 7\nat_end = 1\n"


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["1"] * 7, "got 7"),
        (["1", "2", "3", "4", "5", "6", "7", "8", "9"], "got 9"),
        (["1", "2", "three", "4", "5", "6", "7", "8"], "code 2: .*not a number"),
        (["1", "2", "3", "nan", "5", "6", "7", "8"], "code 3: .*not finite"),
        (["1", "2", "3", "4", "-5", "6", "7", "8"], "code 4: .*not positive"),
        (["1"] * 8, "dead LO"),
        ([], "got 0"),
    ],
)
def test_command_line_rejects_bad_input(capsys, arguments, message):
    assert main(arguments) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("trim: ")
    assert re.search(message, captured.err)


def trim_command(*arguments):
    return subprocess.run([sys.executable, "-m", "keitrim.trim", *arguments],
                          cwd=ROOT, capture_output=True, text=True, check=False)


def test_module_runs_as_script():
    process = trim_command("0.2", "0.3", "0.5", "0.4", "0.3", "0.2", "0.2", "0.1")
    assert process.returncode == 0
    assert process.stdout == "code = 2\nat_end = 0\n"

    process = trim_command("1", "1", "1")
    assert process.returncode == 2
    assert "got 3" in process.stderr


@pytest.mark.parametrize("flag", ["--help", "-h"])
def test_help_on_stdout_with_exit_zero(flag):
    process = trim_command(flag)
    assert process.returncode == 0
    assert process.stdout.startswith("usage: python3 -m keitrim.trim A0 A1 ... A7\n")
    assert "dead LO" in process.stdout
    assert process.stderr == ""


def test_error_text_on_stderr_only():
    process = trim_command("1", "2", "x", "4", "5", "6", "7", "8")
    assert process.returncode == 2
    assert process.stdout == ""
    assert process.stderr.startswith("trim: code 2: reading 'x' is not a number\n")
