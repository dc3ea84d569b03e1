"""The detector front-end channel."""
