"""Measurements of the datpipe benches."""
