# ------------------------------------------------------------------------------
# fastroute.tcl   global routing layers and capacity
# ------------------------------------------------------------------------------
# Global routing keeps 30% of each layer's tracks free, against the
# platform's 5%, so the detailed router starts from a looser plan.

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
