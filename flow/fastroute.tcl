# Global routing: Metal2 to Metal5, layer adjustment 0.3 (MAPPER_GRT_ADJUSTMENT: a trial's value).
set adj 0.3
if { [info exists ::env(MAPPER_GRT_ADJUSTMENT)] } { set adj $::env(MAPPER_GRT_ADJUSTMENT) }
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) $adj
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
