import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))


@pytest.fixture(scope="session")
def cases():
    import generate
    folder = ROOT / "tests" / "cases"
    generate.generate(folder)
    return folder
