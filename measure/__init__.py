"""Measurement scripts of the Arkod benches."""
