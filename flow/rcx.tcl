# Parasitics of a routed block with OpenRCX, one RC corner: the database, the extraction rules of
# the corner, the SPEF written. Environment: CSR_ODB, CSR_RCX_RULES, CSR_SPEF_OUT.
read_db $::env(CSR_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CSR_RCX_RULES)
write_spef $::env(CSR_SPEF_OUT)
