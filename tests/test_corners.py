import subprocess
from pathlib import Path

import pytest

from annbuf import corners

ROOT = Path(__file__).resolve().parent.parent


def test_slow_corner_header_loads_its_sections():
    text = corners.header("slow", seed=4)
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert ".option seed=4" in text
    assert ".temp -20" in text and ".param vdd=1.08" in text


def test_nominal_header_has_no_mismatch():
    assert "_mismatch" not in corners.header("fast")


def test_an_unknown_corner_is_refused():
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.header("nokit")


def test_make_stops_on_an_unknown_corner():
    done = subprocess.run(["make", "-s", "check-corner", "CORNER=nokit"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "CORNER=nokit is no corner" in done.stdout + done.stderr
