"""Ortap characterisation: ngspice benches -> measurements -> Liberty and datasheets."""
