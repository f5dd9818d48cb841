# With the tracks of make_tracks.tcl and 0.3 in place of the platform's 0.05, global and
# detailed routing of the encoder took 12 s instead of 41 s.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
