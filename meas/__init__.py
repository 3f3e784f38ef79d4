"""Measurements of Ashledger's benches: product code, tested in tests/."""
