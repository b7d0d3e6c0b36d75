"""PERLOG: class-AB companding current-mode first-order low-pass (IHP SG13G2).

Python product code of the project: `perlog.measure` turns the benches'
ngspice raw files into the figures that the specification holds.
"""
