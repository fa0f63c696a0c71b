# ---------------------------------------------------------------------------
# test_decimator_bench.py    Judging of the decimator bench and its cases
# ---------------------------------------------------------------------------

import json

import pytest

from vensig.bench.decimator import case_failures, read_results, unknown_outputs, word_failures
from vensig.decimator_cases import codes_of, read_case
from vensig.sinc3 import sinc3
from vensig.wrdata import MeasureError

RESET_LOG = """\
unknown before reset = 17
unknown in reset = 0
unknown after release = 2
unknown_outputs = 2
reset test finished
"""


def record(segments, long_valid=0):
    return {"segments": [{"codes": codes, "words": words} for codes, words in segments],
            "long_valid": long_valid}


# ---------------------------------------------------------------------------
# Words
# ---------------------------------------------------------------------------

def test_equal_words_give_no_failure():
    assert word_failures([5, -3, 0], [5, -3, 0]) == 0


def test_differing_missing_and_extra_words_count():
    assert word_failures([5, -3, 0], [5, 3, 0]) == 1
    assert word_failures([5, -3, 0], [5, -3]) == 1
    assert word_failures([5, -3], [5, -3, 0, 7]) == 2
    assert word_failures([], [1]) == 1


def test_unknown_word_counts():
    assert word_failures([0], [None]) == 1


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def test_case_across_a_reset_is_judged_per_segment():
    first, second = [1] * 400, [-1] * 390
    items = ["+1"] * 400 + [("reset", 300)] + ["-1"] * 390
    good = record([(first, sinc3(first)), (second, sinc3(second))])
    assert case_failures(good, items) == 0

    # words from one stream run on across the reset are wrong
    run_on = record([(first, sinc3(first)), (second, sinc3(first + second)[:1])])
    assert case_failures(run_on, items) == 1


def test_long_valid_counts():
    codes = [0] * 400
    assert case_failures(record([(codes, [0])], long_valid=2), ["0"] * 400) == 2


def test_codes_not_taken_in_order_raise():
    codes = [1] * 399
    with pytest.raises(MeasureError, match="399 codes taken"):
        case_failures(record([(codes, [])]), ["+1"] * 400)


def test_garbled_record_raises():
    with pytest.raises(MeasureError, match="garbled"):
        case_failures({"segments": [{"codes": [1]}], "long_valid": 0}, ["+1"])


# ---------------------------------------------------------------------------
# Result file
# ---------------------------------------------------------------------------

def test_results_of_every_case_are_read(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"cases": {"zero": record([])}, "complete": True}))
    assert list(read_results(path, ["zero"])) == ["zero"]


def test_missing_incomplete_or_short_results_raise(tmp_path):
    path = tmp_path / "results.json"
    with pytest.raises(MeasureError, match="cannot read"):
        read_results(path, ["zero"])

    path.write_text(json.dumps({"cases": {"zero": record([])}, "complete": False}))
    with pytest.raises(MeasureError, match="did not finish"):
        read_results(path, ["zero"])

    path.write_text(json.dumps({"cases": {"zero": record([])}, "complete": True}))
    with pytest.raises(MeasureError, match="no record of step"):
        read_results(path, ["zero", "step"])

    path.write_text("{\"cases\": ")
    with pytest.raises(MeasureError, match="cannot read"):
        read_results(path, ["zero"])


# ---------------------------------------------------------------------------
# Reset test output
# ---------------------------------------------------------------------------

def test_unknown_outputs_read_from_the_log():
    assert unknown_outputs(RESET_LOG) == 2
    assert unknown_outputs(RESET_LOG.replace("= 2\n", "= 0\n")) == 0


def test_reset_log_without_count_or_end_raises():
    with pytest.raises(MeasureError, match="0 'unknown_outputs'"):
        unknown_outputs(RESET_LOG.replace("unknown_outputs = 2\n", ""))
    with pytest.raises(MeasureError, match="did not finish"):
        unknown_outputs(RESET_LOG.replace("reset test finished\n", ""))
    with pytest.raises(MeasureError, match="2 'unknown_outputs'"):
        unknown_outputs(RESET_LOG + "unknown_outputs = 0\n")
    with pytest.raises(MeasureError, match="0 'unknown_outputs'"):
        unknown_outputs("unknown_outputs = x\nreset test finished\n")


# ---------------------------------------------------------------------------
# Case files
# ---------------------------------------------------------------------------

def test_case_file_is_read(tmp_path):
    path = tmp_path / "case.txt"
    path.write_text("# header\n+1 0 -1 bubble\nreset 400\n-1\n")
    items = read_case(path)
    assert items == ["+1", "0", "-1", "bubble", ("reset", 400), "-1"]
    assert codes_of(items) == [1, 0, -1, 0, -1]


@pytest.mark.parametrize("text, message", [
    ("+1 2 -1\n", "'2' is not a code"),
    ("+1\nreset\n", "is not 'reset NS'"),
    ("+1\nen 0\n", "is not 'en NS'"),
    ("+1\nen 30 ns\n", "is not 'en NS'"),
    ("# only a header\n", "no code"),
])
def test_garbled_case_file_raises(tmp_path, text, message):
    path = tmp_path / "case.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_case(path)


def test_missing_case_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_case(tmp_path / "absent.txt")
