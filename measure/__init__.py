"""Measurements on what the benches write: loop gain, dropout, undershoot and ring count."""
