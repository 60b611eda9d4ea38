"""Tests of how hoplin.spice reads an ngspice log: a failed first try at an operating point stands
only if a later stepping completed it."""

from hoplin import spice

GMIN_FAIL = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
TRUE_FAIL = "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"


def test_completed_by_source_stepping_stands():
    log = GMIN_FAIL + TRUE_FAIL + "Note: Starting source stepping\nNote: Source stepping completed\n"
    assert spice.unconverged(log) is None
    assert spice.FAILED.search(log) is None


def test_gmin_completed_stands():
    assert spice.unconverged("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") is None


def test_failed_and_not_completed_fails():
    assert spice.unconverged(GMIN_FAIL + TRUE_FAIL) is not None
    # a new operating point begins while the last one is still unconverged
    log = GMIN_FAIL + GMIN_FAIL + TRUE_FAIL + "Note: Source stepping completed\n"
    assert "failed" in spice.unconverged(log).group(0)


def test_source_stepping_failed_and_transient_op_fail():
    log = GMIN_FAIL + "Warning: source stepping failed\nNote: Transient op started\n"
    assert spice.FAILED.search(log) is not None
    assert spice.FAILED.search("Note: Transient op finished successfully\n") is not None
