"""Reference arithmetic, count forming, trim and bench measurements of the thermosensor."""
