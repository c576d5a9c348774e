"""The design's blocks, one folder each (agrelle.blocks reads them)."""
