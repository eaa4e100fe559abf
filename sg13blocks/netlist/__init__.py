"""Netlists rendered from Jinja2 templates."""
