"""Hoplin: 1.9 GHz double-balanced Gilbert-cell down-conversion mixer on IHP SG13G2.

The Python side holds the measurement code that reads the ngspice benches'
results (hoplin.measure).
"""
