"""Every test runs with the store of finished ngspice runs switched off, unless it sets its own,
so that no stand-in run of a test is ever read back by a bench."""

import pytest


@pytest.fixture(autouse=True)
def no_run_store(monkeypatch):
    monkeypatch.setenv("CACSAM_SIM_CACHE", "off")
