"""baftrack channel tools."""
