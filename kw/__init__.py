"""kauri-wells: 3.3 V isolated-well row cells for IHP SG13G2."""
