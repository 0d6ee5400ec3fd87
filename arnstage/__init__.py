"""Measurements of the ARNSTAGE benches."""
