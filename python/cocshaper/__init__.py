"""Measurement scripts for the cocshaper pulse shaper."""
