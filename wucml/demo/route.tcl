# OpenROAD: legalise, check and route a wucml block. wucml.demo.flow sets the environment.
set threads $::env(WUCML_THREADS)
set_thread_count $threads

foreach lef $::env(WUCML_LEFS) {
    read_lef $lef
}
read_def $::env(WUCML_FLOORPLAN)

# PLACEMENT
detailed_placement
check_placement -verbose

# SIGNAL ROUTING
set_routing_layers -signal Metal2-Metal4
global_route -verbose
detailed_route \
    -droute_end_iter $::env(WUCML_ROUTE_ITERATIONS) \
    -output_drc $::env(WUCML_OUT)/route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
if {$violations != 0} {
    error "detailed routing left $violations violations, listed in route_drc.rpt"
}

write_db $::env(WUCML_OUT)/$::env(WUCML_BLOCK).odb
write_def $::env(WUCML_OUT)/$::env(WUCML_BLOCK).def
write_abstract_lef -bloat_occupied_layers $::env(WUCML_OUT)/$::env(WUCML_BLOCK).lef
