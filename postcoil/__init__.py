"""Measurement and build helpers for postcoilregulator."""
