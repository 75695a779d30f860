import numpy as np
import pytest

from annbuf import waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_reads_a_wrdata_table():
    table = waves.read_table(CASES / "wrdata_step.txt", ["time", "v(in)", "v(cs)"])
    assert table["time"][0] == 0
    assert table["v(in)"][-1] == pytest.approx(0.4)
    assert np.all(np.diff(table["time"]) > 0)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_header_only.txt", "no_such_file.txt"])
def test_refuses_a_broken_table(name):
    with pytest.raises(waves.WaveError):
        waves.read_table(CASES / name, ["time", "v(in)", "v(cs)"])


def test_refuses_a_missing_column():
    with pytest.raises(waves.WaveError, match="no column"):
        waves.read_table(CASES / "wrdata_step.txt", ["time", "v(out)"])
