"""Checks that read hoytrim's outputs back (GDS, netlists) on their own."""
