import os
import stat

import pytest

from benches.model import BenchError, run_deck, wanted

FAKE = """#!/usr/bin/env python3
import sys
sys.stdout.write("iq_corner_2_ma ")
sys.stdout.flush()
sys.stderr.write({err!r})
sys.stderr.flush()
sys.stdout.write("= 4.26375\\n")
sys.exit({status})
"""


@pytest.fixture
def deck(tmp_path, monkeypatch):
    def make(err="Note: Starting dynamic gmin stepping\\n", status=0):
        tools = tmp_path / "bin"
        tools.mkdir(exist_ok=True)
        fake = tools / "ngspice"
        fake.write_text(FAKE.format(err=err, status=status))
        fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
        monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        template = tmp_path / "scan.sp"
        template.write_text("scan\n.control\n.endc\n.end\n")
        return template

    return make


def test_note_on_stderr_leaves_the_value_whole(tmp_path, deck):
    place, values = run_deck(tmp_path / "runs", "scan", deck(), {})
    assert values == {"iq_corner_2_ma": pytest.approx(4.26375)}
    assert "gmin" in (place / "run.err").read_text()


@pytest.mark.parametrize("err", ["Error: no such vector iq_average\n", "doAnalyses: TRAN:  Timestep too small\n"])
def test_failure_on_stderr_fails(tmp_path, deck, err):
    with pytest.raises(BenchError, match="ngspice failed"):
        run_deck(tmp_path / "runs", "scan", deck(err=err), {})


def test_exit_status_fails(tmp_path, deck):
    with pytest.raises(BenchError, match="exit status 1"):
        run_deck(tmp_path / "runs", "scan", deck(status=1), {})


def test_missing_value_fails(tmp_path, deck):
    place, values = run_deck(tmp_path / "runs", "scan", deck(), {})
    with pytest.raises(BenchError, match="no value iq_corner_3_ma"):
        wanted(values, ["iq_corner_2_ma", "iq_corner_3_ma"], place)
