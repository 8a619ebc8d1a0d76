"""Punvo characterisation and measurement code."""
