"""Measurement, model and bench support of the read slice."""
