"""The project's own checks of the drawn geometry."""
