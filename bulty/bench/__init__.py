"""Benchmarks of bulty against its peers."""
