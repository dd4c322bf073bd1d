# SDC_FILE is no longer set at this stage, so the constraints come as ADC_CTRL_SDC. They are read
# again so that repair sees the built tree.
set ::clock_tree_built 1
source $::env(ADC_CTRL_SDC)
estimate_parasitics -placement

# REPAIR AND LEGALISE
repair_timing_helper
detailed_placement
check_placement -verbose
