"""Tests of the AEGLE measurement package.

Run from the repository root:  python3 -m unittest discover -s tests -t .
"""
