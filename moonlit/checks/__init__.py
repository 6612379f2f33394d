"""Checks of our own: rings, device counts, implants and centroids on built GDS, and the nets of testbench decks."""
