"""Sizing, layout and characterisation of a cyclic RSD ADC cell."""

__version__ = "0.1.0"
