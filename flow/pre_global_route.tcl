# The cells' pin access crowds M2, so the global router keeps most of its own wires off it. Its end-of-line
# rules with the access shapes left most of the detailed router's first-pass violations.
set_global_routing_layer_adjustment M2 0.8
