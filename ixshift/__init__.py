"""Ixshift: a generator of 1.2 V / 3.3 V level shifters, isolation clamps and support cells
for IHP SG13G2, on a 5.04 um row template of its own."""
__version__ = "0.1.0"
