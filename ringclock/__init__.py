"""Measurements, trim search and command benches of the ringclock macro."""
