"""Calibrated weak-inversion current DACs on SKY130: sizing, layout, netlists and characterisation."""

__version__ = "0.1.0"
