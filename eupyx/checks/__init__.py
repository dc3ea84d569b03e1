"""The project's own checks on generated views."""
