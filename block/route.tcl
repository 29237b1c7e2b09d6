# Global and detailed routing

set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
global_route -verbose

detailed_route -output_drc [file join $block::out drt.rpt]
