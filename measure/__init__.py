"""Measurements of the Filkor benches."""
