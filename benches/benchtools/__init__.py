"""Measurement helpers shared by the clock synthesiser benches."""
