"""Measurement and run helpers of the tabard-lna benches."""
