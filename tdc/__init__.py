"""Measurement code of the dead-time TDC benches."""
