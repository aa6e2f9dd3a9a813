"""Reference arithmetic, count forming and the two-point trim of the thermosensor."""
