"""blueprint-cells: SKY130 thick-oxide layout primitives and the sigma-delta channel built from them."""
