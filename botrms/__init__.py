"""botrmsprobe: design scripts (gm/ID tables, detection law, production trim)."""
