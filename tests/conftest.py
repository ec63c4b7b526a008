import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


@pytest.fixture
def write_wrdata():
    # columns laid out as wrdata writes them with wr_singlescale, wr_vecnames and numdgt = 12
    def write(path, columns):
        lines = ["".join(f" {name:<19}" for name in columns)]
        lines += ["".join(f"{value: .12e} " for value in row) for row in zip(*columns.values())]
        path.write_text("\n".join(lines) + "\n")
        return path

    return write
