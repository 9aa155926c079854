"""Records of the runs that stay out of CI: crossings of the corners and mismatch."""
