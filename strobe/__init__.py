"""Measurement scripts of nelda-strobe."""
