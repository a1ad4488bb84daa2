"""dobtoa measurement code."""
