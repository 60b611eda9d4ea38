"""Hoplin records too long for CI: runner, post scripts, arithmetic and report (make records)."""
