"""Weapex measurement code."""
