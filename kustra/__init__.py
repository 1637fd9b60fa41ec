"""KUSTRA bench measurements, trim search and records."""
