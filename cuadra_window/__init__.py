"""Measurements of the cuadra-window testbenches that ngspice's meas cannot make."""
