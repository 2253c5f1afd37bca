"""henlay: parameterised IHP SG13G2 analog layout primitives."""
