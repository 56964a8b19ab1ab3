"""haytank-clock bench and measurement code."""
