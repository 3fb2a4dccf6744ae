"""BELAY: SKY130 layout primitives and the gm-C cells built from them."""
