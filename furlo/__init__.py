"""Furlo measurement and model code."""
