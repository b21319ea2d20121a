"""Sizing and trim tool for the on-die ESD peak-level sensor."""

__version__ = "0.1.0"
