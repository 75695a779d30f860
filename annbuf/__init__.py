"""Measurements and command benches of the annbuf buffer."""
