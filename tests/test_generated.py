import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_amplifier_schematics_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "generate" / "amplifier.py"), str(tmp_path)], check=True)
    for name in ("annbuf_ota.sch", "annbuf_ota.sym", "annbuf_bias.sch", "annbuf_bias.sym"):
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
