"""Layout checks on built GDS: rings, device counts, implants and centroids."""
