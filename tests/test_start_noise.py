"""Start-up noise file of the top bench"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_noise_is_the_generator_output(tmp_path):
    # Write the file afresh and compare it with the committed one
    fresh = tmp_path / "start_noise.inc"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "start_noise.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "benches" / "start_noise.inc").read_text()
