# Global routing layers and capacity

# Global routing sees only 70 % of each layer's tracks, which leaves the detailed
# router room to clear its violations in a few passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
