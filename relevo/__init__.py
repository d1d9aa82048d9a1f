"""Relevo: thick-oxide standard cells and level shifters for IHP SG13G2."""
