"""Shared test fixtures"""

import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put first on the path an ngspice that prints a fixed log and exits with a given status"""
    def install(log, status=0):
        folder = tmp_path / "bin"
        folder.mkdir()
        (folder / "log.txt").write_text(log, encoding="utf-8")
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat '{folder / 'log.txt'}'\nexit {status}\n", encoding="utf-8")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install
