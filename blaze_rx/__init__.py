"""Measurement code of blaze-rx."""
