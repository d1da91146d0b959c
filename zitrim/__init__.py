"""Sub-threshold standard cells for IHP SG13G2 at 0.30 V."""
