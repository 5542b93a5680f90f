"""Measurements of the TOULA regulator's benches."""
