# Views of the library in a design
