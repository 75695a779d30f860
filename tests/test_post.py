from pathlib import Path
import math
import shutil

import pytest

from annbuf import post

CASES = Path(__file__).parent / "cases"


def test_range_prints_recovery_and_excursion(tmp_path, capsys):
    shutil.copy(CASES / "range_rising.txt", tmp_path / "range.txt")
    assert post.main(["range", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["recovery_ns"]) == pytest.approx(10 * math.log(100), rel=0.02)
    assert float(figures["excursion_mv"]) == pytest.approx(10, rel=0.06)


@pytest.mark.parametrize("case", ["range_no_cs.txt", None])
def test_range_fails_on_a_missing_column_or_file(tmp_path, capsys, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "range.txt")
    assert post.main(["range", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
