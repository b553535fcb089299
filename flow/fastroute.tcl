source $::env(PLATFORM_DIR)/fastroute.tcl

# A lighter adjustment than the platform's routes this small block in about a third of the time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
