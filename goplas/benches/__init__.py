"""Bench commands and their post-processing."""
