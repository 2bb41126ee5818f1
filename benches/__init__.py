"""Radtank benches: the command benches, their post scripts and the Python they share."""
