"""Hand analysis of the op amp."""
