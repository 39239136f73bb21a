"""Measurement code for the Isebiq biquad benches."""
