"""Layout of porbod: primitives, floorplan and the guard-ring check."""
