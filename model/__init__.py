"""ashwire's link model and lane scripts."""
