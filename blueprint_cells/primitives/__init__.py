"""The library's primitives (architecture, section 6)."""
