"""Goplas: switched-capacitor ladder low-pass filters on IHP SG13G2."""

__version__ = "0.1.0"
