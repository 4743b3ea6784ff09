# ------------------------------------------------------------
# test_logic.py  logic bench driver and vector reading
# ------------------------------------------------------------
from pathlib import Path

import pytest

from bisalt import logic

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------
# summary line
# ------------------------------------------------------------

def test_summary_read():
    text = "FAIL at 1.00 ns: code\nlogic_bench: 9 checks, 2 failures\n"
    assert logic.parse_summary(text, logic.BENCH_SUMMARY) == (9, 2)
    text = "logic_reset: 40 checks, 3 unknown output bits\n"
    assert logic.parse_summary(text, logic.RESET_SUMMARY) == (40, 3)


@pytest.mark.parametrize("text", [
    "",
    "logic_bench: 486 codes from 96 vectors, 31822 cycles\n",
    "logic_bench: 9 checks, x failures\n",
    "logic_bench: 9 checks, 0 failures\nlogic_bench: 9 checks, 0 failures\n",
    "logic_reset: 9 checks, 0 unknown output bits\n",
])
def test_summary_missing_or_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.parse_summary(text, logic.BENCH_SUMMARY)


# ------------------------------------------------------------
# bench on vector files
# ------------------------------------------------------------

@pytest.mark.parametrize("case", ["no_comment", "short_steps", "fraction", "two_fields", "no_rows"])
def test_bad_vectors_give_no_figure(case, tmp_path, capsys):
    vectors = CASES / f"logic_vectors_{case}.txt"
    assert logic.main(["bench", "--dir", str(tmp_path), "--vectors", str(vectors)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_ideal_vectors_pass(tmp_path):
    result = logic.bench(tmp_path, vectors=CASES / "logic_vectors_ideal.txt")
    assert result["failures"] == 0
    assert result["checks"] > 10000


def test_wrong_code_fails(tmp_path):
    result = logic.bench(tmp_path, vectors=CASES / "logic_vectors_wrong_code.txt")
    assert result["failures"] > 0
    assert any("gave code 383, the model 384" in line for line in result["lines"])
