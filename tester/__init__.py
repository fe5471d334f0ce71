"""Bazring's production-tester procedure (tester/trim.py)."""
