"""Views of built GRIPE cells: abstracts and other files written from the GDS."""
