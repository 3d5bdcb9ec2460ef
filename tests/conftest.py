import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture
def run_deck(tmp_path):
    """Runs a deck from tests/cases in a fresh folder and returns that folder."""

    def run(deck: str) -> Path:
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail("ngspice is not on PATH, and the deck tests need it")
        shutil.copy(CASES / deck, tmp_path / deck)
        (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
        result = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True, text=True)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
        return tmp_path

    return run
