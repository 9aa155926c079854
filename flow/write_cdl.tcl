# the routed sequencer as kit standard cells, for the macro's netlist
read_db $::env(CDL_ODB)
write_cdl -masters $::env(CDL_MASTERS) $::env(CDL_OUT)
