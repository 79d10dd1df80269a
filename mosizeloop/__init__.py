"""Near-threshold cell set for IHP SG13G2."""
