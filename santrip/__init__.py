"""Santrip measurement and stimulus code."""
