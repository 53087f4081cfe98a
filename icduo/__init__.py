"""icduo: dual-rail precharge cells for IHP SG13G2."""
