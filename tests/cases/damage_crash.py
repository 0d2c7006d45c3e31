"""Planted damage script (same command line as checks/damage.py) that crashes: a damage table
must then fail, not count the cell as 'not applicable'."""
raise RuntimeError("planted crash of the damage itself")
