"""Cell families. Each module draws its cells from their schematics."""
