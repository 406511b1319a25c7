"""Measurement code for the aaf benches."""
