# ------------------------------------------------------------------------------------------
# __init__.py   Pertherm measurement scripts
# ------------------------------------------------------------------------------------------
"""Pertherm measurement scripts: product code that the benches call after ngspice runs."""
